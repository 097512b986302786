======================================
Simulator tolerances of the macro runs
======================================

Every whole-macro run is a transient of 749 MOSFETs, with the controller in Icarus through
d_cosim. This note gives the tolerances that the command benches use, the runs that chose
them, and what they cost. All figures are schematic figures, from runs by hand of the benches
named below (``python3 bench/NAME.py --corner CORNER --options "..."``), which read every
block from its schematic, the capacitor array included.

1. Where the time goes
======================

A run of two conversions at tt (2.45 us) was profiled with ngspice's rusage at reltol 5e-4.
It took 9,773 time points, of which 26% were rejected, and 4.3 Newton iterations a point.
The matrix load took 75% of the CPU time and the factorisation 12%. The clock generator
holds 510 of the 749 MOSFETs, and 85% of the accepted time points lie within 8 ns after a
clock edge, where its gates switch one after the other. Between edges the step is 2 ns.

The steps at the edges are set by the truncation-error control on small charges, so chgtol
is the useful lever. Raising it from 1e-14 to 3e-14 C cut the CPU time of a run by about a
third, and raising it to 1e-13 C halved it but left residues 0.65 mV rms off their fit.
Device bypass saved about 10% and moved path B's gain by 0.01%. Gear integration was 60%
slower. A looser trtol (35) at reltol 1e-4 moved the gains by 0.03%, while a tighter one
(1.4) at reltol 5e-4 held them within 0.003% of the reference but cost as much as reltol
1e-4. The truncation error, not the Newton tolerance, therefore sets the accuracy of a
residue.

2. Path gains
=============

path_gain was run at tt and ss_hot at reltol 2.5e-5 as the reference, and at the two
settings that the benches use. The table below gives the gains of each run and the CPU
minutes per simulated microsecond, with the machine loaded by about six other runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Options
     - Gain A
     - Gain B
     - Fit (uV rms)
     - CPU min/us
   * - tt
     - reltol 2.5e-5
     - 2.000056
     - 2.000120
     - 3.7, 5.1
     - 5.56
   * - tt
     - reltol 1e-4, chgtol 3e-14
     - 2.000123
     - 1.999969
     - 12.2, 5.3
     - 2.89
   * - tt
     - reltol 5e-4, chgtol 3e-14
     - 2.000407
     - 2.000713
     - 77, 107
     - 1.65
   * - ss_hot
     - reltol 2.5e-5
     - 2.000045
     - 2.000165
     - 4.4, 4.7
     - 5.46
   * - ss_hot
     - reltol 1e-4, chgtol 3e-14
     - 1.999969
     - 2.000041
     - 13.9, 15.9
     - 2.85

At reltol 1e-4 and chgtol 3e-14 every gain lies within 0.008% of the reference, so the
path gain mismatch moves by at most 0.011%, a third of its sigma over mismatch (about 0.03%).
An earlier pair of runs at reltol 1e-4 with the default chgtol held the gains within 0.002%
of the reference at both corners, at about 3.8 CPU minutes per microsecond. The chgtol of
3e-14 was kept for the residue benches to save about 35 CPU minutes of each CI run. At
reltol 5e-4 the gains move by up to 0.03%, as much as the mismatch itself, so that setting
is used only where codes, delays and power are judged.

3. Settling
===========

settling was run at tt and ss_hot at reltol 2.5e-5 and at the residue benches' setting. The
table below gives the error of each measured phase.

.. list-table::
   :header-rows: 1

   * - Corner
     - Options
     - Path A (mV)
     - Path B (mV)
     - CPU min/us
   * - tt
     - reltol 2.5e-5
     - -0.0126 (h4)
     - +0.0085 (h5)
     - 5.20
   * - tt
     - reltol 1e-4
     - -0.0129 (h4)
     - -0.0006 (h5)
     - 3.63
   * - tt
     - reltol 1e-4, chgtol 3e-14
     - -0.0176 (h4)
     - -0.0382 (h5)
     - 2.73
   * - ss_hot
     - reltol 2.5e-5
     - -0.0107 (h4)
     - +0.0104 (h5)
     - 4.92
   * - ss_hot
     - reltol 1e-4
     - -0.0136 (h4)
     - -0.0043 (h5)
     - 3.51
   * - ss_hot
     - reltol 1e-4, chgtol 3e-14
     - -0.0204 (h4)
     - +0.1159 (h5)
     - 2.69

At reltol 1e-4 with the default chgtol each error lies within 0.015 mV of the reference,
3% of the 0.5 mV limit, so the figure has converged. With chgtol 3e-14 the error of path B
moved by 0.1 mV at ss_hot, because the second phase carries twice the error of the first
one's sampled residue, so settling keeps the default chgtol. The first cut's single-instant
figure at reltol 5e-4 (0.166 mV at tt and 0.008 mV at ss_cold) was set by the tolerance,
not by the circuit.

4. Settings
===========

The settings chosen are given in the table below. The CPU minutes per simulated microsecond
are those of the CI run of commit a6d415c, with every core loaded, except for the stage runs
(section 6), whose figure comes from the runs of that section. The supply ramp run of startup
judges edge kicks of a few mV on the bootstrapped switches, which at reltol 5e-4 came out 25
to 50 mV wrong. Run at tt with one frame after the start-up hold (schematic, commit e5483a6
with the ramp's options changed by hand), its largest excess over the supply was 6.19 mV at
reltol 1e-4 and 6.12 mV with chgtol 3e-14 added, at 14.9 and 12.1 CPU minutes for the bench,
so it runs at the residue benches' setting.

.. list-table::
   :header-rows: 1

   * - Benches
     - Options
     - CPU min/us
   * - settling
     - reltol 1e-4
     - 3.7 to 3.9
   * - the supply ramp run of startup, and the residue runs of trim
     - reltol 1e-4, chgtol 3e-14
     - 2.9 to 3.0
   * - path_gain and the CMFB recovery run of startup, as stage runs
     - reltol 1e-4, chgtol 3e-14
     - 0.4
   * - convert
     - reltol 5e-4, chgtol 3e-14, device bypass
     - 1.4

Every macro run keeps trtol at 7 (xtrtol), because the XSPICE bridges would otherwise lower
it to 1 for the whole circuit. The runs of sections 2 and 3 took about 92 CPU minutes, and
the earlier exploratory runs named in section 1 about 110 more.

Other settings for convert were tried on the extracted array at ss_cold (the eight inputs of
the bench with 0x8000 words, two runs of four frames; commit e5483a6 with the first
comparator, and commit cf0e168 with the present one). The results are given in the table
below. A residue from r4 on moves with any setting, because an input-referred difference of
tens of uV doubles at every stage, and each run's decisions are judged against its own
residues. With the first comparator reltol 1e-4 and the bench's setting agree within 1.1 mV
on the largest residue left at 0 beyond a threshold, while reltol 1e-3 and chgtol 1e-13 move
it by 6 and 66 mV and trtol 20 turns decisions. With the present comparator reltol 1e-3
leaves a residue 26 mV beyond a threshold at 0, which the bench's setting does not, and
device bypass changes no code and no miss and moves the power by 0.05%, so convert bypasses.

.. list-table::
   :header-rows: 1

   * - Options
     - Threshold misses, largest left at 0 beyond a threshold
     - CPU min/us
   * - reltol 5e-4, chgtol 3e-14 (the bench)
     - 4, 34.5 mV
     - 1.48
   * - reltol 1e-3, chgtol 3e-14
     - 3, 28.6 mV
     - 1.08
   * - reltol 5e-4, chgtol 1e-13
     - 6, 100.1 mV
     - 0.91
   * - reltol 5e-4, chgtol 3e-14, trtol 20
     - 15, with wrong codes
     - 0.83
   * - reltol 1e-4, chgtol 3e-14
     - 5, 35.6 mV
     - 2.8
   * - present comparator: reltol 5e-4, chgtol 3e-14
     - 0, 5.6 mV
     - 1.26
   * - present comparator: the same with device bypass
     - 0, 5.2 mV
     - 1.15
   * - present comparator: reltol 1e-3, chgtol 3e-14
     - 1, 26.3 mV
     - 0.81

5. Model records
================

The model bench judges code-density DNL and INL on a ramp of 19,000 conversions (about 17 a
code) and SNDR on 8192 conversions of a coherent sine. The model's parameters of the CI run of
64a4092 at ff_hot, the corner with the largest DNL and the lowest SNDR, were run again with
longer records and other noise seeds (about 4 CPU minutes). The results are given in the table
below.

.. list-table::
   :header-rows: 1

   * - Record
     - DNL (LSB)
     - INL (LSB)
     - SNDR (dB)
   * - ramp of 19,000, sine of 8192 (the bench)
     - 0.44
     - 0.42
     - 59.04
   * - ramp of 38,000, sine of 16,384
     - 0.35
     - 0.27
     - 59.02
   * - ramp of 76,000
     - 0.22
     - 0.27
     -
   * - sine of 8192, noise seeds 5 and 6
     -
     -
     - 58.86, 59.12

The SNDR has converged within 0.02 dB, and the seed moves it by 0.15 dB. The DNL has not
converged at the bench's ramp: with 17 conversions a code, the count of each code moves in
steps of 0.06 LSB and the noise spreads it, so the bench's DNL lies above the converter's own
by about 0.2 LSB at ff_hot. The INL settles near 0.27 LSB from 38,000 conversions. Both
errors make the figures larger, so the rows dnl and inl judge pessimistic figures.

6. Stage runs
=============

The path gain bench and the CMFB recovery run of startup simulate the stage alone: bias,
ladder, stage (OTA, both paths, bootstrapped switches, capacitor array and comparators) as
transistors, with the clock generator's enable latches, decision latches and line gates as
XSPICE logic (telcyc/stage.py). The logic takes the clock generator's phases as sources with
the line edges that the clock_gen bench gives at tt, and the controller's enables from the
schedule of rtl/telcyc_ctrl.sv, which a test checks against the RTL in Icarus. Every line
reaches the stage through 150 ohm with 0.2 ns edges and its 15 fF wire estimate. The
comparators' decisions close the loop, and the decision pins are read just before the edges
that the controller captures them on. The controller itself is not co-simulated, because
d_cosim let Icarus run ahead of rejected time steps in these runs and delivered its outputs
about 60 ns early.

The stage runs were compared with the macro at tt on the schematic array (commit e5483a6,
the path gain bench's first two inputs, no start-up hold). The results are given in the
table below.

.. list-table::
   :header-rows: 1

   * - Run
     - Options
     - Gain A
     - Gain B
     - Fit (uV rms)
     - CPU min
   * - stage
     - reltol 2.5e-5
     - 1.999878
     - 1.999848
     - 1.8, 2.2
     - 1.5
   * - stage
     - reltol 1e-4
     - 1.999881
     - 1.999817
     - 4.4, 3.6
     - 1.2
   * - stage
     - reltol 1e-4, chgtol 3e-14
     - 1.999904
     - 1.999717
     - 11.7, 4.5
     - 0.9
   * - macro
     - reltol 1e-4, chgtol 3e-14
     - 2.000075
     - 2.000103
     - 10.0, 21.7
     - 6.4

At the path gain bench's setting the stage's path mismatch lies within 0.008% of its
reference, a third of its sigma over mismatch (0.025%). At the same setting the stage's gains lie
0.009% (A) and 0.019% (B) below the macro's, with the same decisions, so the residue runs that
the trim bench compares with the model's words stay on the macro. On eight inputs the stage's gains from any
two of them lie within 0.0012% (A) and 0.0024% (B) of each other at reltol 1e-4 (4.5 CPU
minutes).

7. The first frame
==================

The benches that start from the servo operating point (convert, settling, path_gain, trim)
convert without a start-up hold. Their operating point is the OTA's reset state with a
settled common mode, and the frame starts with the paths tracking. The settling bench's
input, 0.55 V at 49% duty, was converted in two consecutive frames of one run at reltol 1e-4
(schematic, commit d234a33), and the residues of the two frames compared. The common mode at
the end of h0 was 0.819 V in the first frame and 0.815 V in the second at tt (0.798 V and
0.792 V at ss_cold). The residues r0 to r3 agree within 0.001 mV at tt and 0.006 mV at
ss_cold, and the difference then doubles with each stage (0.013 mV at r4 at ss_cold), as
an input-referred difference of under 1 uV would. The first frame's figures therefore do not
depend on the start: the settling bench judges 0.5 mV, and its largest step lies at h4 or h5.
The two runs took 8.4 and 8.8 CPU minutes.
