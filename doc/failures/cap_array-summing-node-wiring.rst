Capacitor array wiring between the plates and between the summing nodes
========================================================================

Each of the sixteen MIM units carries a met4 pad 10.53 um square, 0.25 um
inside its capm, with 25 via3 to the top plate, and the summing nodes join the
pads through met4 straps, met5 risers and met4 channels above the array. The
extracted array (``signoff extract signoff/cap_array.toml cap_array``, Magic
8.3.629 with the kit's Magic technology file 1.0.493) held 21.4 fF of wiring
between the two plates of every capacitor beside its two MIM devices. Its
summing nodes had 20.7 to 26.8 fF to ground and 3.5 to 7.7 fF between each
other, although the documents called the crossings equal.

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

The extraction is therefore wrong, and the layout was kept. A stub contact
would bring Magic's figure to about 0.4 fF a unit without changing the
silicon, whereas the kit's generator draws met4 over the whole capm and the
kit's model spreads its via3 resistance over the whole area. The README's
statement holds. The array carries 21.40 to 21.41 fF for each capacitor of
two units, 10.70 fF a unit (10.44 fF of the pad and the rest from the straps
and ears), the same for all eight capacitors within 0.005 fF.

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
   * - Extracted
     - 521.37 to 521.38 fF
     - 1.999992 to 2.000008
     - -0.00013 %

Every extracted bench of the converter therefore loads the OTA with an array
4.3% larger than the silicon, with the gain ratios unchanged. This is
conservative for settling and phase margin, and the array's kT/C noise reads
about 2% low in rms.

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
C(na,pb)). The worst case fell from 6.07 fF to 2.55 fF. Every pair still
crosses three times. None of the 48 gives equal couplings, and the placement
alone keeps the ground of the outer-row nodes 1.7 fF above the inner ones.

The extracted figures before and after are given in the table below.

.. list-table::
   :header-rows: 1

   * - Extracted capacitance
     - Before
     - After
   * - Between the plates of each capacitor
     - 21.40 to 21.41 fF
     - 21.40 to 21.41 fF
   * - tpa to ground (vssa and substrate)
     - 25.46 fF
     - 23.97 fF
   * - tna to ground
     - 21.60 fF
     - 22.57 fF
   * - tpb to ground
     - 20.68 fF
     - 24.91 fF
   * - tnb to ground
     - 26.75 fF
     - 23.06 fF
   * - tpa to tna
     - 7.10 fF
     - 8.01 fF
   * - tpb to tnb
     - 7.46 fF
     - 6.91 fF
   * - tpa to tpb
     - 6.47 fF
     - 4.70 fF
   * - tpa to tnb
     - 3.52 fF
     - 5.22 fF
   * - tna to tpb
     - 7.74 fF
     - 6.02 fF
   * - tna to tnb
     - 5.01 fF
     - 6.45 fF
   * - Each node to ground and the other nodes
     - 41.44 to 42.74 fF
     - 41.64 to 43.05 fF
   * - Path B common mode into path A differential
     - -2.77 fF
     - -2.55 fF
   * - Path A common mode into path B differential
     - +5.68 fF
     - -0.95 fF
   * - Path B differential into path A differential
     - +0.22 fF
     - -0.09 fF
   * - All wiring of the array
     - 551.94 fF
     - 551.98 fF

3. Runs
-------

The runs on the array are given in the table below. Every figure comes from
the extracted layout.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
     - CPU
   * - ``signoff run signoff/cap_array.toml`` (DRC, LVS, extraction, 16 samples at four corners, planted fault)
     - SIGNOFF PASS, path ratio mismatch -0.0566 to +0.0541 % at three sigma
     - SIGNOFF PASS, path ratio mismatch -0.0566 to +0.0541 % at three sigma
     - 0.8 minutes each
   * - ``signoff sim signoff/telcyc.toml mdac_loop --corner ss_cold``
     - 66.42° phase margin
     - 66.44° phase margin
     - 0.45 and 0.40 minutes

The ratio bench holds the top plates at 0.5 V through 50 ohm, so capacitance
from a summing node to ground or to another summing node carries no current
into it, and the route cannot show in that row. The whole-macro benches
(settling, path gain, start-up, conversion) were not run on the new route.
