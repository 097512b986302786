=====================
Telcyc design review
=====================

1. Findings on the plan
=======================

The plan of the converter was reviewed before any circuit was drawn, by reading it against
the specification and working concrete cases through it. The table below gives each finding,
its severity, the fix now in the design and the bench, row or test that covers it. A cell that
names a row not yet built refers to the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold with 49% duty the residue was frozen 54.5 ns after the amplify phase began,
       while settling was measured at 55 ns in a stretched phase.
     - Serious
     - Gap of 1.5 ns (ff_hot) to 4 ns (ss_cold). The amplify window runs to the early-phase
       fall of the sampling path and must be at least 56 ns.
     - Row residue_settling at every corner. The settling bench runs under clock_gen at 49%
       duty, takes the error at the sampling instant or 55 ns, and prints window_ns.
   * - R2
     - The SR latches cleared about 0.5 ns after the clock edge at ff_hot, inside the
       controller's hold window, so d1 could be misread (code 571 for 827 at +0.37 V).
     - Serious
     - A decision latch in clock_gen freezes each decision at the start of the phase that
       uses it. The reference switches and dec_hi/dec_lo take it from there.
     - Rows convert_typical and convert_corners. The convert bench prints clk_to_dec_min_ns
       and clk_to_dec_max_ns at each corner for the controller's constraints (row
       controller_hold_slack, pending).
   * - R3
     - The hold phase h0 (feedback factor about 0.9, path B floating) crosses over near ten
       times higher than amplify and had no bench.
     - Serious
     - mdac_loop, cm_loop and boost_loop run the hold configuration too and print the
       smallest margin.
     - Rows loop_phase_margin, cm_phase_margin and boost_phase_margin.
   * - R4
     - Plain switches at a 0.8 V node have almost no gate drive at ss_cold, 1.62 V.
     - Serious
     - Top plates and OTA inputs at vrefn with NMOS switches and a PMOS-LVT input pair.
       Output-side switches are LVT transmission gates sized for R·C ≤ 1 ns over 0.5 to
       1.1 V.
     - Rows residue_settling and loop_phase_margin at ss_cold. mdac_loop runs at zero and
       ±0.3 V residue.
   * - R5
     - A standard PMOS cascode needs a gate near 0.12 V at ss_cold, which the gain-boost
       amplifier can't reach.
     - Serious
     - LVT PMOS cascodes and LVT aux input pairs, inside the ss_cold headroom budget.
     - Row ota_gain at ss_cold and row boost_phase_margin.
   * - R6
     - Ten decisions with path gains of 1.999 leave codes of one or three fine steps (DNL
       -0.5 LSB before any circuit error).
     - Serious
     - Twelve decisions (raw[23:0]) and D carried to 20 fractional bits.
     - Test test_gain_1999_widths_within_eighth_lsb. Rows dnl and dnl_mismatch (pending).
   * - R7
     - At 3 CPU minutes per simulated microsecond the runs did not fit 30 minutes of CI on
       8 cores.
     - Serious
     - Whole-macro runs must cost at most 2 CPU minutes per microsecond, and CI must stay
       under 45 minutes.
     - Each whole-macro bench prints cpu_min_per_us. The README records the wall time of a
       whole CI run.
   * - R8
     - The bootstrap rule bounded the boosted gate against a grounded bulk, which no design
       can meet.
     - Minor
     - VGS, VGD and VDS of every device at most 1.98 V.
     - The startup bench prints vmax_device_v of a bootstrapped switch in the macro, from
       the supply ramp through four frames, and the project's row bootstrap_voltage holds
       it to 1.98 V. It is missed at ff_hot (2.06 V) and stands on the pending list.
   * - R9
     - With 160 uA of tail and 1.71 pF of load the slew rate was 94 V/us at the cap-high
       corners.
     - Minor
     - Tail current of at least 175 uA.
     - Row residue_settling at ss_hot.

2. Findings of the second reading
=================================

A second reading of the plan raised the cases below. Each was checked against the design as
it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At typical both path gains lie within 0.02% of 2, so a dead trim, or words exchanged
       between the paths, still meets the trim and convert rows. On a die with 0.3% of path
       mismatch, exchanged words move the code by about 2.3 LSB at each d1 threshold.
     - Serious
     - Each word is fitted from its own path's residues, path B from odd residues and path A
       from even ones. The trim must be run on a netlist and model with known, unequal
       capacitor errors.
     - Tests test_unequal_paths_need_their_own_words and test_fit_recovers_each_path. The
       trim bench with unequal capacitors is pending.
   * - S2
     - The idle state and the meaning of start were undefined. Tracking while idle starves
       the bootstrap capacitors, and floating while idle loses the OTA's common mode.
     - Serious
     - Frames run continuously after reset. start is read at the beginning of h12 and marks
       the sample closed at the end of h15; valid pulses only for marked frames.
     - The project's row sequencer: its testbench holds start low for several frames and
       raises it just before and just after h12 begins. The planted fault
       start_read_late must fail it.
