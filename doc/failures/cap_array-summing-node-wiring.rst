Capacitor array wiring between the plates and between the summing nodes
========================================================================

Each of the sixteen MIM units carried a met4 pad 10.53 um square, 0.25 um
inside its capm, with 25 via3 to the top plate, and the summing nodes joined the
pads through met4 straps, met5 risers and met4 channels above the array. The
extracted array (``signoff extract signoff/cap_array.toml cap_array``, Magic
8.3.629 with the kit's Magic technology file 1.0.493) held 21.4 fF of wiring
between the two plates of every capacitor beside its two MIM devices. Its
summing nodes had 20.7 to 26.8 fF to ground and 3.5 to 7.7 fF between each
other, although the documents called the crossings equal. The array is now
contacted at the edge of each unit, and the wiring between the plates is
0.97 fF a capacitor (section 3).

1. Wiring between the plates
----------------------------

Single units were drawn as scratch GDS cells and extracted with the commands
that signoff uses. The wiring capacitance between top and bottom plate of each
cell is given in the table below, beside the device itself.

.. list-table::
   :header-rows: 1

   * - Test cell
     - Top to bottom plate
   * - Unit as drawn, met4 pad over the capm
     - 10.44 fF
   * - The same met4 pad over the same met3, no capm
     - 10.44 fF
   * - Unit contacted by a 1.2 um met4 stub with four via3
     - 0.39 fF
   * - The stub and a 1.6 um met4 strap across the unit
     - 4.08 fF
   * - The same strap over the met3 plate, no capm
     - 3.08 fF
   * - The kit's own cell (``magic::gencell``, w = l = 11.03), 113.2 um² of met4 over 121.7 um² of capm
     - 11.43 fF

The capacitance is Magic's met4-to-met3 overlap rule (84.03 aF/um², 9.32 fF on
the pad's 110.9 um²) and its fringe. The capm does not change it, so the
device area is not counted by a rule of the capm itself. The capm is held on
its own plane (cap1), which the extraction's plane order places after every
metal (12, against 6 for metal3 and 7 for metal4), so Magic never finds it
between the two metals and never takes it as a shield. The capm has no
parasitic rule of its own either. In silicon the top plate lies between the
pad and the bottom plate over the whole pad, on the pad's own net, so the
field of the pad ends on its own plate and nearly none of the 10.4 fF exists.

The array carried 21.40 to 21.41 fF for each capacitor of two units, 10.70 fF
a unit (10.44 fF of the pad and the rest from the straps and ears), the same
for all eight capacitors within 0.005 fF. Every extracted bench of the
converter therefore loaded the OTA with an array 4.3% larger than the
silicon, with the gain ratios unchanged. A contact at the edge of the unit
brings Magic's figure down to the contact's own fringe without changing the
silicon, so the array was redrawn with one.

2. Summing nodes
----------------

With the straps alone (no extensions, risers or channels, one label for each
strapped pair), the units of the outer rows (tpa, tnb) have 4.2 fF to ground
and those of the inner rows (tna, tpb) 2.5 fF, and no two summing nodes share
more than 2.4 fF. The placement sets that part. The rest comes from the
routing above and beside the array, where the channels run in parallel at a
3.3 um pitch for about 90 um and the risers run in parallel beside the ring.
Every node has the same length and crosses each other node three times, so
the total of each node (to ground and to the other three) was already within
1.3 fF, but its split was not.

The route (the riser offsets and the channel track of each node) was chosen
again from the 48 assignments that keep the four lengths equal. Each was drawn
and extracted, and the one kept has the smallest worst case among five
imbalances: the ground difference of the two sides of each path, the coupling
from each path's common mode into the other path's differential
((C(pa,pb) + C(pa,nb)) - (C(na,pb) + C(na,nb)) and its mirror), and the
differential coupling between the paths (C(pa,pb) + C(na,nb) - C(pa,nb) -
C(na,pb)). The worst case fell from 6.07 fF to 2.55 fF. Only ten of the 48
let every pair cross three times, and the route kept is one of them. None of
the 48 gives equal couplings, and with the pads the placement kept the ground of the
outer-row nodes 1.7 fF above the inner ones.

3. Contacts at the unit edge
----------------------------

Each unit is now contacted by one column of six via3 inside the edge that faces
the other unit of its pair, 0.15 um inside the capm. The met4 landing reaches
0.42 um into the capm, and no other met4 or met5 lies over a unit. The six
via3 in parallel give 0.57 ohm at the kit's 3.41 ohm a via, and 1.10 ohm at
its high corner of 6.62 ohm. The landings of a pair meet across the 2 um gap
between the two units. A 0.3 um met4 line runs from there up the gap into the
channel above the row, and along that channel past the outer unit to the
extension beyond the ring. Two grounded met4 shields, 0.35 um wide and 0.3 um
from the line, run beside it and hold via3 to the ring between the dummies, so
the line's fringe ends on ground instead of on the bottom plates of its own
row and of the row above. Magic still finds 0.05 fF from the line through the
shield to the outer unit, so the line runs on 2.5 um past the gap over the
inner unit without a shield below it, which gives the inner unit the same
0.05 fF. The dummies are tied to the ring by the same landing on their outer
edge.

A scratch cell of one pair gave 0.409 fF from each unit's landing, 0.025 fF
from the line in the gap and 0.052 fF through the shield, which makes the
0.97 fF of a capacitor in the array. Every pair is drawn the same way, so the
wiring of the units no longer differs between the outer and the inner rows,
and the route of section 2 alone then left path B's nodes 3.08 fF apart to
ground. The riser pitch and the clearance to the ring were searched over the
ten routes with three crossings a pair (pitch 3.3 to 5.0 um, clearance 2.5 to
8.0 um). A pitch of 3.6 um and a clearance of 3.0 um with the same route bring
the worst imbalance to 2.35 fF, and the area grows by 4.6%, from 9573.8 um²
to 10014.3 um².

The extracted figures before and after the redraw are given in the table
below. Ground is vssa and the substrate.

.. list-table::
   :header-rows: 1

   * - Extracted capacitance
     - Pads (commit bb7d1ea)
     - Edge contacts
   * - Between the plates of each capacitor
     - 21.40 to 21.41 fF
     - 0.969 to 0.970 fF
   * - tpa to ground
     - 23.97 fF
     - 25.66 fF
   * - tna to ground
     - 22.57 fF
     - 25.93 fF
   * - tpb to ground
     - 24.91 fF
     - 27.10 fF
   * - tnb to ground
     - 23.06 fF
     - 24.75 fF
   * - tpa to tna
     - 8.01 fF
     - 7.38 fF
   * - tpb to tnb
     - 6.91 fF
     - 6.42 fF
   * - tpa to tpb
     - 4.70 fF
     - 2.97 fF
   * - tpa to tnb
     - 5.22 fF
     - 4.18 fF
   * - tna to tpb
     - 6.02 fF
     - 3.42 fF
   * - tna to tnb
     - 6.45 fF
     - 4.55 fF
   * - Each node to ground and the other nodes
     - 41.64 to 43.05 fF
     - 39.89 to 41.28 fF
   * - Largest from a summing node to another capacitor's bottom plate
     - 0.19 fF
     - 0.08 fF
   * - Ground difference of path A (tpa - tna)
     - +1.41 fF
     - -0.27 fF
   * - Ground difference of path B (tpb - tnb)
     - +1.85 fF
     - +2.35 fF
   * - Path B common mode into path A differential
     - -2.55 fF
     - -0.82 fF
   * - Path A common mode into path B differential
     - -0.95 fF
     - -2.34 fF
   * - Path B differential into path A differential
     - -0.09 fF
     - -0.07 fF
   * - All wiring of the array
     - 551.98 fF
     - 404.04 fF

A scratch copy of bench/cap_array.sp without mismatch at tt gives the values
in the table below.

.. list-table::
   :header-rows: 1

   * - Netlist (tt, no mismatch)
     - Cs and Cf of each path and side
     - Ratios (Cs+Cf)/Cf
     - Path mismatch
   * - Schematic
     - 499.97 fF
     - 2.000000
     - 0
   * - Extracted, pads
     - 521.37 to 521.38 fF
     - 1.999992 to 2.000008
     - -0.00013 %
   * - Extracted, edge contacts
     - 500.94 fF
     - 1.999998 to 2.000002
     - 0.0000 %

The array now carries far less met4 than before. A fill step must keep met4
fill off the units, because Magic would count fill over a capm against the
bottom plate in the same way as the pads.

4. Runs
-------

The runs on the array are given in the table below. Every run simulates the
array as extracted from its layout and the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Run
     - Pads
     - Edge contacts
     - CPU
   * - ``signoff run signoff/cap_array.toml`` (DRC, LVS, extraction, 16 samples at four corners, planted fault)
     - SIGNOFF PASS, path ratio mismatch -0.0566 to +0.0541 % at three sigma
     - SIGNOFF PASS, path ratio mismatch -0.0591 to +0.0568 % at three sigma
     - 0.72 and 0.76 minutes
   * - ``signoff sim signoff/telcyc.toml mdac_loop --corner ss_cold``
     - 66.44° phase margin
     - 66.50° phase margin
     - 0.37 and 0.42 minutes
   * - ``signoff sim signoff/telcyc.toml settling --corner ss_cold``
     - 0.0275 mV residue error
     - 0.0257 mV residue error
     - 8.0 and 7.6 minutes

The ratio mismatch grows by 4%, because the random part of each MIM device is
no longer diluted by 21 fF of fixed wiring. The ratio bench holds the top
plates at 0.5 V through 50 ohm, so capacitance from a summing node to ground
or to another summing node carries no current into it, and the route cannot
show in that row. Of the whole-macro benches only settling was run, at
ss_cold. Path gain, start-up and conversion were not run on the redrawn
array.
