OTA offset under mismatch traced by device group
================================================

The shared OTA's input-referred offset appears as about 2·Vos in every residue
and takes its share of the 1.5-bit stage's ±150 mV of redundancy beside the
comparator thresholds. The converter's offset under mismatch is -21.8 to
+25.2 LSB at three sigma (path gain bench, 16 samples at tt, CI run of
commit 64a4092). The folding
sinks carry about 2.5 times the input pair's gm and were thought to dominate
the offset. The trace below shows that they carry a quarter of it, and every
sizing that cuts their share costs phase margin of the hold phase at ss_cold,
so the design was kept as it is.

1. Offset deck
--------------

The offset was read on a scratch deck outside the benches. It holds the OTA
level (core, four boost amplifiers and CMFB) with the bias block, the CMFB
frozen in p1, its control held at the SC steady state through an inductor as
in the ota_dc bench, and each input driven through 1 kohm by a controlled
source that closes unity-gain feedback around vrefn. The operating point then
gives the differential output at zero input, which is Vos to within 1/A. The
kit's mismatch is drawn with seeds 1 to 16 or 1 to 64 at tt, schematic. For
the share of a group, only that group's devices draw mismatch (a copy of the
kit's device model with mismatch on), and every other device is nominal. A run
of 16 samples costs about 0.2 CPU minutes.

2. Offset before any change
---------------------------

The offset of the design as it stands is given in the table below.

.. list-table::
   :header-rows: 1

   * - Run (tt, schematic)
     - Mean
     - Sigma
     - 3 sigma
     - Range
   * - 16 samples
     - +0.99 mV
     - 3.71 mV
     - 11.1 mV
     - -7.3 to +6.8 mV
   * - 64 samples
     - +0.41 mV
     - 3.42 mV
     - 10.3 mV
     - -7.3 to +9.0 mV

3. Cause
--------

The sigma with mismatch on one device group at a time is given in the table
below, with each group's share of the sum of the variances (64 samples). The
sum, 3.11 mV, lies within the sampling error of the 3.42 mV of all devices
together. Cascodes, tail and bias each read below 0.01 mV.

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma, 16 samples
     - Sigma, 64 samples
     - Share
   * - input pair (xinp, xinn)
     - 1.53 mV
     - 1.82 mV
     - 34%
   * - NMOS boost amplifiers (xbnp, xbnn)
     - 1.16 mV
     - 1.61 mV
     - 27%
   * - folding sinks (xsinkp, xsinkn)
     - 1.64 mV
     - 1.56 mV
     - 25%
   * - PMOS sources (xtopp, xtopn)
     - 1.26 mV
     - 1.16 mV
     - 14%
   * - PMOS boost amplifiers (xbpp, xbpn)
     - 0.14 mV
     - 0.15 mV
     - 0.2%

Inside the NMOS boost amplifiers, their own sinks read 1.44 mV, their input
pair 0.79 mV, their mirror 0.49 mV and their cascodes 0.08 mV. The sinks of
the boost amplifier also carry about twice its pair's gm. Its offset moves one
folding node against the other, and the output conductance of the main sink
and input pair turns that into an offset current.

4. Attempts
-----------

Each attempt kept the sink currents within 4% of the tail current at every
corner (the present sinks are 7% below it at ff_hot) and kept at least 0.12 V
between each device's drain voltage and its saturation voltage at ss_cold,
with the outputs at 0.5 and 1.1 V. The attempts are given in the table below.
The margins come from signoff sim runs of mdac_loop (extracted array, every
other block schematic), and the offset from the deck of section 1.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Offset sigma, 64 samples
     - mdac_loop at ss_cold
   * - none
     - design as it stands
     - 3.42 mV
     - 66.4 deg
   * - 1
     - sinks 140/2 um (gm/ID 12 at tt), vbn diode 3.2/2 um, NMOS boost
       amplifier sinks and PMOS boost tails 4.3/2 um
     - 2.68 mV (-22%)
     - 56.6 deg
   * - 2
     - sinks 130/1 um (gm/ID 14 at tt), vbn diode 5/1 um at 10 uA
     - 3.00 mV (-12%)
     - 63.4 deg
   * - 3
     - as 2, and NMOS boost amplifier sinks 3.7/1 um
     - 2.83 mV (-17%)
     - 62.1 deg

Attempt 1 misses the 60 deg of loop_phase_margin at every corner but tt
(60.1, 56.6, 57.1 and 58.7 deg at tt, ss_cold, ss_hot and ff_hot). A 2 um
sink this close to its saturation voltage has a gate-drain capacitance of
72 fF at ss_cold and 88 fF at tt, against 3.4 fF for the present 0.5 um sink,
and it sits on the folding node. That node sets the non-dominant pole near
the hold crossover of about 200 MHz. Adding 20 fF to each folding node of the
present design alone takes the hold margin at ss_cold from 66.4 to 64.8 deg.

Attempt 3 was run through every short bench at the four corners, with
boost_loop and cm_loop loaded by the path switches and the array. It keeps
each row, but at a cost in margin, as the table below gives (tt, ss_cold,
ss_hot, ff_hot).

.. list-table::
   :header-rows: 1

   * - Figure
     - Design as it stands
     - Attempt 3
   * - ota_dc gain_min_db
     - 92.6, 94.0, 89.8, 89.5
     - 93.1, 94.2, 90.1, 89.5
   * - mdac_loop phase_margin_deg
     - 69.3, 66.4, 66.7, 68.9
     - 67.0, 62.1, 64.6, 67.7
   * - boost_loop phase_margin_deg
     - 56.1, 59.9, 57.4, 53.7
     - 56.2, 61.5, 56.7, 51.1
   * - cm_loop phase_margin_deg
     - 87.5, 87.3, 87.8, 86.6
     - 89.1, 85.8, 86.1, 88.3

A variant of attempt 2 with the NMOS boost amplifier sinks and the PMOS boost
tails at 2.7/0.5 um read 67.3 deg, but it left 0.4 uA in the NMOS boost
amplifier's cascodes at ss_cold and was dropped.

5. Result
---------

The cut is not cheap. The 17% of offset sigma that attempt 3 removes costs
4.3 deg of hold margin at ss_cold, two thirds of the 6.4 deg that the design
keeps above 60 deg before the OTA is drawn and its folding nodes gain their
wiring, and 2.6 deg of boost margin at ff_hot. The input pair, the largest
share, can't grow without loading the summing nodes. The design is kept, and
the offset stands at a sigma of 3.71 mV over 16 samples (11.1 mV at three
sigma). Settling and path_gain were not rerun, because no change was kept.
