Comparator thresholds moved by the OTA output common mode
=========================================================

The comparators compare the OTA output against the ladder's ±Vref/4 taps with
a signal pair and a threshold pair on one tail. That balance holds only while
both pairs sit at the same common mode. In the macro the OTA output common
mode differs from the ladder's 0.8 V by up to 40 mV at a decision and falls by
100 to 180 mV within 0.8 ns of the strobe, so the thresholds moved with it.

1. What was seen
----------------

Every macro run below is one scratch run of MacroRun (telcyc.macro) over four
conversions (+0.176, +0.124, -0.124 and -0.176 V, which put d1 26 mV on each
side of each threshold) at the corner's supply, schematic, with the conversion
benches' options and the controller in d_cosim. All 48 decisions of a run are read against their
residues (the differential OTA output at the clock edge that ends the phase).
With the comparator of commit 46e5785 the runs gave the brackets in the table
below, each the largest residue read as 0 and the smallest decided.

.. list-table::
   :header-rows: 1

   * - Corner
     - +Vref/4 threshold
     - -Vref/4 threshold
     - Decided wrong, more than 25 mV from a threshold
     - CPU
   * - tt
     - 151.6 to 176.0 mV
     - -151.6 to -176.0 mV
     - 0
     - 6.1 min
   * - ss_cold
     - 187.0 to 206.1 mV
     - -186.9 to -206.0 mV
     - 6
     - 6.3 min
   * - ss_hot
     - 176.0 to 179.4 mV
     - -148.1 to -176.0 mV
     - 1
     - 5.9 min
   * - ff_hot
     - 142.6 to 176.2 mV
     - -143.0 to -153.1 mV
     - 0
     - 6.1 min

No residue inside ±Vref/4 was decided in any of them. The output common mode of
the same runs, read 0.5 ns before each strobe and over the 3 ns after it, is
given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before the strobe
     - Largest fall
     - Strobe to late-phase fall
   * - tt
     - 0.807 to 0.818 V
     - 146 mV, 0.54 ns after the strobe
     - 0.40 to 0.43 ns
   * - ss_cold
     - 0.789 to 0.793 V
     - 109 mV, 0.77 ns after the strobe
     - 0.54 to 0.61 ns
   * - ss_hot
     - 0.791 to 0.797 V
     - 113 mV, 0.75 ns after the strobe
     - 0.54 to 0.59 ns
   * - ff_hot
     - 0.823 to 0.842 V
     - 176 mV, 0.48 ns after the strobe
     - 0.34 to 0.39 ns

2. Cause
--------

A scratch deck (both comparators, the ladder, the strobe through a
clock_gen_buf3, outputs through 1 kohm with 1.5 pF, thresholds by bisection)
gave the figures below for the comparator of commit 46e5785 at ss_cold.

* With the outputs at 0.8 V the threshold is 158.2 mV. The comparator's own
  kick at the strobe lands on the 1.5 pF of the OTA output, but hardly moves
  the ladder taps with their 3.6 pF, so the signal pair's common mode drops
  below the threshold pair's while the latch decides.
* A common mode 10 mV lower or higher moves the threshold to 170.8 or
  147.0 mV, 1.2 mV for each mV (0.84 at tt). The input devices run at gm/ID
  15 and close to weak inversion at ss_cold, where the pair with the higher
  common mode takes most of the shared tail current.
* A 60 mV fall of the common mode that starts 0.3 ns before the strobe, at the
  strobe, or 0.2 and 0.5 ns after it, moves the threshold to 180.9, 168.2,
  161.6 and 158.3 mV. The threshold is set in the first 0.3 ns of the decision.

The kicks that reach the OTA output in that time (the strobe itself, then the
other comparator and the late-phase switches) and the output common mode below
0.8 V together moved the thresholds outward by at least 26 mV at ss_hot and
37 mV at ss_cold.

3. Fix
------

Every gate of the four input devices now sits behind the same 10 kohm
(res_high_po, 0.69 x 19.6 um) and 0.2 pF (MIM, 10 x 10 um), whether it comes
from the OTA output or from the ladder. The strobe pulls the same charge from
all four gates, so the comparator's own kick moves both pairs alike, and any
kick on the OTA output reaches the gates through 2.8 ns. The input devices
went from 8/0.5 um to 8/1 um on a tail of 16 um in place of 4 um, which lowers
their threshold voltage by 40 mV at ss_cold and raises their overdrive. In the
scratch deck at ss_cold the threshold is then 150.0 mV at 0.8 V, moves by
0.67 mV for each mV of static common mode, and moves by 1.5 mV (22.6 mV
before) when the common mode falls by 60 mV from 0.3 ns before the strobe.
Near a threshold (10 mV over) the latch decides 0.87 ns after the strobe at
ss_cold, against 0.77 ns before.
In the comparator bench below, mismatch sample 1 at tt reads the same
thresholds (+12.40 and -15.39 mV of error) with a late-phase fall of 103 mV
and of 127 mV.

The static common-mode dependence remains. It costs about 0.7 mV of threshold
for each mV by which the OTA output's common mode misses the ladder's 0.8 V.

4. Comparator bench
-------------------

The comparator bench now runs the clock generator itself at the bench's
corner, so the strobe, the late-phase fall and the decision latches keep the
corner's own timing. Its outputs sit at 0.78 V, the lowest common mode seen in
the macro at any corner, and each late phase couples onto both outputs through
130 fF. With the comparators' own kick the common mode then falls by 127 mV at
tt, against 132 mV at most in the macro, and the next phase's rise undoes it. Each threshold is found by successive
approximation from 150 mV in eight decisions down to 0.25 mV, and two
decisions 1 mV above and below. A threshold stands between the largest input
read as 0 and the smallest read as 1; if one of them is missing, if the two
overlap, or if the other comparator fires, the bench prints 999 mV.

The clock generator costs about 4 CPU seconds for each clock edge on the
shared machine of these runs, so the
coarse and fine ramps of the former bench (180 decisions a sample) would have
cost over 10 CPU minutes a sample. The successive approximation takes 20
decisions and about 90 CPU seconds a sample.

Both comparators now search at once, each on its own pair of OTA outputs with
its own loads and late-phase coupling, and each pair also carries a copy of the
other comparator, which sits far from its threshold and kicks the pair as in
the macro; the copy must never fire. That takes 10 decisions and 46 CPU seconds
a sample at tt (nominal sample, schematic, commit after 6c1e258), and gives the
same nominal errors as the sequential search (+13.9 and -13.9 mV). With refp
and refn of the comparator exchanged it still prints 999 mV.

5. Figures after the fix
------------------------

The macro runs of section 1, with the comparator of this fix, gave the
brackets in the table below. No residue beyond ±Vref/4 was left at 0 and none
inside was decided, at any corner. Before the fix the largest residue beyond
±Vref/4 left at 0 was 187.0 mV at ss_cold, 176.0 mV at ss_hot and 151.6 mV at
tt (none at ff_hot), and none inside was decided either.

.. list-table::
   :header-rows: 1

   * - Corner
     - +Vref/4 threshold
     - -Vref/4 threshold
     - Output common mode before the strobe, largest fall
     - CPU
   * - tt
     - 137.7 to 151.2 mV
     - -137.2 to -151.3 mV
     - 0.791 to 0.803 V, 132 mV
     - 6.4 min
   * - ss_cold
     - 147.9 to 176.0 mV
     - -148.4 to -176.0 mV
     - 0.783 to 0.790 V, 101 mV
     - 6.5 min
   * - ss_hot
     - 148.3 to 176.0 mV
     - -148.1 to -176.0 mV
     - 0.780 to 0.790 V, 98 mV
     - 6.3 min
   * - ff_hot
     - 142.0 to 176.2 mV
     - -143.0 to -174.9 mV
     - 0.799 to 0.814 V, 160 mV
     - 6.8 min

The comparator bench gave the figures in the table below, each row at its
corner with the schematic of the comparator named. The rows at tt over 16
samples are the ones that sign-off judges.

.. list-table::
   :header-rows: 1

   * - Run
     - err_hi_mv
     - err_lo_mv
     - CPU
   * - tt, nominal, comparator of commit 46e5785
     - +23.5
     - -23.5
     - 1.4 min
   * - ss_cold, nominal, comparator of commit 46e5785
     - +32.1
     - -32.1
     - 1.5 min
   * - tt, nominal, this fix with refp and refn swapped inside
     - 999
     - -999
     - 1.5 min
   * - ss_cold, nominal, this fix
     - +18.9
     - -18.9
     - 1.7 min
   * - tt, 16 samples, inputs 4/1 um on an 8 um tail, 100 fF kick
     - +12.6 ± 29.7 (sigma 9.9)
     - -11.3 ± 16.0 (sigma 5.3)
     - 25 min
   * - tt, 16 samples, this fix
     - +13.7 ± 22.7 (sigma 7.6)
     - -13.0 ± 12.0 (sigma 4.0)
     - 24 min
   * - ss_cold, 16 samples, this fix
     - +19.0 ± 23.7 (sigma 7.9)
     - -18.0 ± 11.8 (sigma 3.9)
     - 22 min

The bench sees the fault of the original comparator (thresholds 23 to 32 mV
outward), and it prints a failing figure when the comparator finds no
threshold. The first comparator tried (inputs of 4/1 um) spread the +Vref/4
threshold by 30 mV at three sigma, so the inputs were doubled. With this fix
the rows give +36.4 mV (comparator_hi_threshold) and -25.0 mV
(comparator_lo_threshold), mean and three sigma, against ±50 mV, and the
spread is 23 mV and 12 mV at three sigma against the 25 mV of the budget. The
means of about 13 mV come mostly from the bench's common mode of 0.78 V, which
lies 11 to 23 mV below the macro's at tt. The former bench, with 0.8 V and no
kick, put the first design's samples at -7.8 to +12.7 mV and -11.7 to
+8.8 mV (sigma 5.3 and 5.1 mV over its own 16 samples, 3.8 CPU minutes).
At ss_cold the 16 samples give +42.8 and -29.8 mV, mean and three sigma, also
within ±50 mV.

6. Checks
---------

The benches that the change can break gave the figures in the table below,
each on the schematic blocks with the drawn array where the bench uses it, at
commit bbbd392 with the bench of commit 6c1e258, and beside the same bench on
commit 46e5785 where it was run.

.. list-table::
   :header-rows: 1

   * - Run
     - This fix
     - Commit 46e5785
     - CPU
   * - clock_gen, tt: gap min and max, window, decide margin
     - 2.11, 2.26, 58.41, 1.95 ns
     - 2.07, 2.26, 58.42, 1.95 ns
     - 2.3 min
   * - clock_gen, ss_cold: the same
     - 3.06, 3.27, 57.26, 2.76 ns
     - not run
     - 2.4 min
   * - clock_gen, ss_hot: the same
     - 3.05, 3.32, 57.24, 2.80 ns
     - 3.09, 3.29, 57.24, 2.85 ns
     - 2.2 min
   * - clock_gen, ff_hot: the same
     - 1.73, 1.86, 58.94, 1.60 ns
     - not run
     - 2.0 min
   * - clock_gen: clock edge to dec_hi/dec_lo, min and max, tt, ss_cold, ss_hot, ff_hot
     - 3.55 and 3.72, 5.08 and 5.29, 5.09 and 5.40, 2.89 and 3.07 ns
     - 3.56 and 3.72 (tt), 5.14 and 5.37 ns (ss_hot)
     - in the runs above
   * - clock_gen: comparator supply power, tt, ss_cold, ss_hot, ff_hot
     - 12.5, 10.1, 11.6, 15.5 uW
     - 8.8 (tt), 7.9 uW (ss_hot)
     - in the runs above
   * - mdac_loop: phase margin, tt, ss_cold, ss_hot, ff_hot
     - 79.3, 75.8, 76.8, 78.3 deg
     - 69.3 (tt), 66.4 deg (ss_cold)
     - 0.3 min each
   * - settling, ss_cold: residue_settling
     - 0.054 mV
     - 0.040 mV (CI run of commit 4c080fa)
     - 7.9 min
   * - convert, tt: code_error_lsb, model_error_lsb
     - 1, 1 LSB
     - 1 LSB, not listed (CI run of commit 4c080fa)
     - 11.6 min

The clock generator's rows hold at every corner. The clock edge to the
decision pins moves by 0.05 ns at most, but at ss_hot both designs exceed the
5.36 ns that the controller's constraints take as the latest decision. The
network on the comparator inputs damps the MDAC loop, whose phase margin grows
by about 10 degrees. The comparators draw 40 to 50% more, 12.5 uW at tt
against their 50 uW of the power budget.
