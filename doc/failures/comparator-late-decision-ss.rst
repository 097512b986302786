Comparators decide late at the slow corners in the macro
========================================================

The residue runs of the path gain and settling benches at ss_hot read every
residue from 0.159 V to 0.174 V as inside the +Vref/4 threshold, and residues
down to -0.168 V as inside the -Vref/4 one, while the comparator bench puts
both thresholds 6 mV outside 150 mV at that corner. The redundancy of the
1.5-bit stage absorbs the misreads, and every conversion of the convert and
path gain benches is within one LSB at every corner, but the design budget of
the threshold error is 50 mV with offsets at three sigma. The comparator bench
does not see the effect, because its inputs carry no switch kick.

The settling bench of the CI run of commit 4c080fa shows the same at ss_cold:
the residue r4 = -0.185 V of its frame was left undecided, so the adjacent pair
of phases that it measures steps path B by 0.196 V there, against about
0.41 V at the other three corners.

1. What was seen
----------------

Every macro run below is one run of four conversions (0.1739 V, -0.168 V,
0.19 V and -0.19 V) at 1.62 V, schematic, reltol 5e-4 and chgtol 3e-14 (the
conversion benches' options), with the controller in d_cosim. The effective
threshold is bracketed by the largest residue read as 0 and the smallest read
as 1, from the differential OTA output at the clock edge that ends the phase
and the decision of the controller's record. All 48 residues of a run are used.

The original design, run at both slow corners, gives the brackets in the
table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - +Vref/4 threshold
     - -Vref/4 threshold
     - Strobe to late-phase fall
     - CPU
   * - ss_hot
     - 173.9 to 178.7 mV
     - -168.0 to -178.7 mV
     - 0.26 to 0.31 ns
     - 5.0 min
   * - ss_cold
     - 190.0 to 193.1 mV
     - -190.0 to -212.8 mV
     - 0.26 to 0.32 ns
     - 5.3 min

The OTA output of these runs, read every 0.1 ns around decisions at ss_cold,
shows three kicks while the latch regenerates:

* The strobe itself. As the tails of both comparators turn on, the output
  common mode drops by about 20 mV and the differential residue by 12 mV,
  toward zero, for about 0.5 ns. The comparator that is far from its
  threshold pulls one output harder than the other.
* The regeneration of the comparator that is far from its threshold, about
  0.8 ns after the strobe, which drops the common mode by another 45 mV. In
  the original timing it coincides with the next kick, and it was seen on its
  own once the late fall was delayed (remedy 1 below).
* The amplifying path's summing-node and output switches opening after the
  late phase falls, 0.3 ns after the strobe. With the other two, the common
  mode falls from 0.79 V to 0.68 V at the end of h0 and to about 0.70 V at
  the other phase ends.

A common-mode drop of the signal pair hands tail current to the threshold
pair, whose gates sit on the ladder at 0.8 V, so the comparator's threshold
moves outward while it regenerates. Close to a threshold the latch needs
1.6 to 2.1 ns from the strobe to its output at ss_cold, so it is still
regenerating when all three kicks arrive.

The comparator bench run at ss_cold over its 16 mismatch samples (schematic,
original comparator) puts the +Vref/4 threshold at -0.8 to +22.7 mV (sigma
6.3 mV) from 150 mV and the -Vref/4 threshold at -17.2 to +7.3 mV in 15
samples. In sample 7 its search found no flip of xcmp_lo (the bench prints
-999). The row is judged at tt only, so that sample does not show in the
sign-off.

2. Remedies tried
-----------------

Three remedies were run, each in a copy of spice/ under build/h_cmp. The
brackets they give are listed in the table below, with the figures of the
original design repeated for comparison.

.. list-table::
   :header-rows: 1

   * - Remedy
     - ss_hot +Vref/4
     - ss_hot -Vref/4
     - ss_cold +Vref/4
     - ss_cold -Vref/4
   * - original
     - 173.9 to 178.7 mV
     - -168.0 to -178.7 mV
     - 190.0 to 193.1 mV
     - -190.0 to -212.8 mV
   * - 1: late fall delayed
     - 173.2 to 173.9 mV
     - -160.8 to -168.0 mV
     - 176.2 to 179.1 mV
     - -175.9 to -190.0 mV
   * - 2: split comparator tails
     - 160.9 to 173.2 mV
     - -161.0 to -168.0 mV
     - 176.4 to 179.3 mV
     - -176.0 to -190.0 mV
   * - 3: both
     - 160.9 to 173.0 mV
     - -145.8 to -161.0 mV
     - 173.8 to 176.2 mV
     - -168.0 to -174.1 mV

Each macro run cost 5.8 to 6.3 CPU minutes.

Remedy 1 delays only the falling edge of the late phases. The NMOS of the
second delay element of each line (xd1b, xd2b) was lengthened from 0.7 to
2.2 um, which leaves the rise of the late phase and the mid phases where they
were. The clock generator alone (the clock_gen deck's circuit over two
periods, schematic, default tolerance, ss_cold) gives the figures in the table
below, about 1 CPU minute each. The amplify window is taken from the late
rise to the next early fall.

.. list-table::
   :header-rows: 1

   * - NMOS length of xd1b, xd2b
     - Strobe to late fall
     - Gap
     - Amplify window
   * - 0.7 um (original)
     - 0.31 to 0.34 ns
     - 3.17 ns
     - 57.27 ns
   * - 1.6 um
     - 0.66 to 0.68 ns
     - 3.27 to 3.30 ns
     - 56.77 ns
   * - 2.2 um
     - 0.89 to 0.90 ns
     - 3.38 to 3.40 ns
     - 56.43 ns

The window leaves no room for a longer delay at 49% duty. In the macro runs
the switch kick now arrives 0.9 ns after the strobe, which brings both
thresholds at ss_hot within 24 mV of 150 mV, but at ss_cold the latch is
still regenerating then, and both thresholds stay 26 mV or more outside.
Remedy 1 alone was not kept.

Remedy 2 gives the signal pair and the threshold pair of the comparator a
tail switch each, 2 um wide, in place of the shared 4 um one. The source of
the signal pair then follows its own common mode, so a drop of the OTA output
common mode cuts less of its current. With the original clock generator this
moves the ss_hot brackets in by 5 to 13 mV and leaves both ss_cold thresholds
at 176 mV or more. Remedy 2 alone was not kept.

Remedy 3 is remedies 1 and 2 together. Against the comparator bench's mean
thresholds (6 to 8 mV outward at the slow corners), the kicks now move the
thresholds by at most 17 mV at ss_hot and 19 mV at ss_cold. The macro's
thresholds lie at most 26 mV outside 150 mV (+Vref/4 at ss_cold), and with
the bench's mismatch spread of about 19 mV at three sigma that gives 45 mV
against the 50 mV budget. The margin at ss_cold is small, and the kick of the
strobe itself remains.

3. Checks of remedy 3
---------------------

Remedy 3 was put into spice/ and run through the benches that it could
break, each at its own options on the schematic. The figures are listed in
the table below, beside those of the CI run of commit 4c080fa.

.. list-table::
   :header-rows: 1

   * - Run
     - Remedy 3
     - Original
     - CPU
   * - clock_gen, tt: gap min and max, window, decide margin
     - 2.31, 2.46, 57.78, 2.32 ns
     - 2.09, 2.25, 58.5, 2.01 ns
     - 2.8 min
   * - clock_gen, ss_cold: the same
     - 3.27, 3.46, 56.42, 3.16 ns
     - 3.04, 3.27, 57.3, 2.82 ns
     - 2.8 min
   * - clock_gen, ff_hot: the same
     - 1.89, 2.04, 58.35, 1.85 ns
     - 1.71, 1.86, 59.0, 1.65 ns
     - 2.7 min
   * - settling, ss_cold: residue_settling, and the step of path B
     - 0.024 mV, 0.414 V
     - 0.040 mV, 0.196 V
     - 8.0 min
   * - convert, tt: code_error_lsb, model_error_lsb
     - 1, 1
     - 1, not listed
     - 14.6 min
   * - comparator, tt, 16 mismatch samples
     - 3 samples read no threshold
     - all read, -25.6 to +24.7 mV at 3 sigma
     - about 3.5 min

The clock generator's rows, the settling row and the conversions hold, and
the settling bench now picks a 0.414 V step in path B at ss_cold because
r4 = -0.185 V is decided. The clock edge to dec_hi/dec_lo grows by 0.6 to
1.0 ns (4.17 to 4.38 ns at tt, 5.91 to 6.11 ns at ss_cold), which the
controller's constraints would have to take.

The split tails break the comparator bench. In samples 5, 14 and 15 at tt a
ramp does not read a run of zeros and then a run of ones, so the bench prints
999 mV and both threshold rows are missed. Sample 14 run again on its own
finds the +Vref/4 threshold and loses the -Vref/4 one, and there its coarse
pass trips within one 4 mV step while the fine pass over that step reads no
flip, so the decision near the threshold does not repeat from one pass to
the next. The other 13 samples read -11.8 to +14.2 mV (+Vref/4) and -11.7 to
+6.3 mV (-Vref/4).

4. Outcome
----------

No remedy is kept, and spice/ is as it was. Remedy 1 alone is not enough at
ss_cold, and the comparator of remedies 2 and 3 fails its own bench. The item
stays on the pending list. The two directions that remain are a comparator
whose threshold does not depend on its input common mode without a floating
tail node between strobes (a reset of both tail nodes, or tails sized so that
their decisions repeat, checked over the mismatch samples first), and less
kick from the comparators themselves, which move the residue by 12 mV at the
strobe whatever the clock generator does.

The fault was later traced to the comparator's dependence on the output
common mode and mended there, as recorded in the note on comparator
thresholds moved by the OTA output common mode.
