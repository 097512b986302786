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
       and clk_to_dec_max_ns at each corner, which the controller's SDC takes as its input
       delays (rows controller_setup_slack and controller_hold_slack).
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
     - Test test_gain_1999_widths_within_eighth_lsb. Rows dnl and dnl_mismatch.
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
     - The rule was restated after the first cut (case C1 below). The project's row
       bootstrap_voltage holds the excess over the supply to 10 mV.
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
     - Tests test_unequal_paths_need_their_own_words, test_fit_recovers_each_path and the
       trim tests of both orders and of swapped paths. Row trim_words: the trim bench runs
       the drawn array and a copy with Cs of path A +1% and of path B -0.6%, and its
       figure includes how far the words move from the known edit.
   * - S2
     - The idle state and the meaning of start were undefined. Tracking while idle starves
       the bootstrap capacitors, and floating while idle loses the OTA's common mode.
     - Serious
     - Frames run continuously after reset. start is read at the beginning of h12 and marks
       the sample closed at the end of h15; valid pulses only for marked frames.
     - The project's row sequencer: its testbench holds start low for several frames and
       raises it just before and just after h12 begins. The planted fault
       start_read_late must fail it.

3. Findings on the first cut
============================

The first cut was read against the specification, with one mdac_loop run at ss_cold and
mutations of the controller and of the Python measurements. The table below gives each case,
its severity, the fix and the bench, row or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The bootstrapped switch put the full supply across xkn, xkp and xchg, so the 80 mV
       undershoot of the boost capacitor's bottom plate at turn-on gave 2.06 V at ff_hot. The
       rule of R8 could not be met at ff_hot by any switch, because a clocked gate already sees
       the whole 1.98 V supply.
     - Serious
     - The rule is now the largest excess of any \|VGS\|, \|VGD\| or \|VDS\| over the supply at
       that instant (vdda − vssa), at most 10 mV, with the absolute largest voltage printed
       beside it. The switch was reworked so that every boosted node stays between the two
       capacitor plates: the gate discharges into the bottom plate through a cascode, the ctl
       pull-down has a cascode too, the bottom plate is held at ground until the gate is up,
       and poly resistors filter the drivers' 40 to 80 mV overshoot from on and onb.
     - Row bootstrap_voltage (startup.excess_mv) at every corner, over all four switches with
       each input at 0.5 V and 1.1 V, through the supply ramp and three conversions of the
       ramp run. Rows bootstrap_excess, bootstrap_ron and bootstrap_off judge the switch
       alone from its drivers. Both excess rows were missed at this stage: before the CMFB
       settled, a sampling path's floating bottom plates were kicked up to 0.28 V over the
       supply at tt, and at ss_cold the bottom plate of the boost capacitor was released in
       the gap in the middle of tracking (22 mV). Cases B1 and B2 give the fixes.
   * - C2
     - Settling and path gains moved with the simulator's tolerances by as much as the
       figures themselves: 0.008 mV of settling error at ss_cold against 0.166 mV at tt, and
       path gains 0.02% to 0.03% apart between two runs at tt.
     - Serious
     - A tolerance study (the note on simulator tolerances) fixed reltol 1e-4 for settling
       and the start-up ramp, and reltol 1e-4 with chgtol 3e-14 for path gains. Settling is taken over a 2 ns window before the moment judged, in both paths,
       at their largest residue steps, with the error that the earlier stretched phase leaves
       taken out.
     - Rows residue_settling and path_gain_mismatch. The study's runs are named in its note.
   * - C3
     - startup judged the common mode and the boost capacitors against the run's own final
       values, so a common mode stuck at the supply was ready at the first sample.
     - Serious
     - The common mode is judged against 0.8 V (within 50 mV) and each boost capacitor against
       the supply at that instant. The supply ramp leaves the outputs at ground, the state that
       a control node at the supply gives, and the bench fails if it does not. A second run
       starts with the CMFB control node at ground, which puts the outputs at the supply. In
       both runs the first conversion that starts after ready must be within the convert
       row's 4 LSB. The control node is not started at the supply itself, to keep two runs a
       corner.
     - Rows startup, cmfb_recovery and startup_first_code at every corner. Tests of
       settled_after with a stuck value.
   * - C4
     - The residue fit gave each decision its own level while the reconstruction assumes
       levels of exactly d·(G − 1)·Vref, and r1 of path B was never compared with anything.
     - Moderate
     - path_gain prints V(+1), V(0) and V(−1) of each path, their distance from d·(1 − G)·Vref
       with the reference as both paths deliver it, referred to the input in LSB, and r1
       against path B's fit applied to path A's copy of the input.
     - Tests test_level_errors_known_answer, test_level_error_referred_to_the_input and
       test_first_residue_error_is_the_sampling_offset.
   * - C5
     - The sequencer testbench could not see the launch edge of an enable and looked for
       unknown outputs only inside reset, so enables moved to the wrong edge, or decision
       registers left without reset, passed.
     - Serious
     - The testbench checks each enable just after the edge that opens its phase and requires
       its last change at least 1 ns before that edge, checks every output for unknown values
       at every edge after reset is released, asserts reset in the middle of a marked frame,
       checks that valid is one clock wide and that raw changes only at the edge that ends h12.
       The port table states that raw changes once a frame, also for frames that are not
       marked.
     - Row sequencer. Mutants that launch run1 or all phi1 enables on the rising edge, launch
       run2 and track2 on the falling edge, or drop the reset of the decision registers, each
       fail it (run by hand, not kept as faults).
   * - C6
     - The measurements that the benches compute had no known-answer tests.
     - Serious
     - The measurements moved to telcyc/measure.py: crossings, decision delays, settled_after,
       the settling error with its carried correction, offset and gain error, power and
       device stress.
     - tests/test_measure.py: synthetic waveforms with known answers, both edge directions,
       both orders of unequal values, signs, and missing, truncated or NaN inputs.
   * - C7
     - fit_path took a NaN residue and returned a NaN gain, word_from_gain was pinned only at
       G = 2, the mirror test never swapped words, and tests/test_controller.py ran the
       sequencer row a second time.
     - Moderate
     - fit_path refuses values that are not numbers. The word tests pin G = 1.994 and 2.006,
       and the mirror tests swap paths and words. tests/test_controller.py is removed.
     - test_nan_residue_fails, test_word_from_gain_known_answers, test_swapped_paths_swap_the_words,
       test_swapped_paths_need_swapped_words.
   * - C8
     - README figures came from design runs with no committed deck (slew, loaded GBW, OTA
       power, the tolerance shift), and NumPy was not pinned although np.trapezoid needs 2.
     - Moderate
     - Those figures are dropped from the README, and the tolerance figures now come from
       the study's runs. NumPy is pinned at 2 or later.
     - README and pyproject.toml.
   * - C9
     - bench/clock_gen.sp and bench/bootstrap.sp were configured but judged nothing, and
       bootstrap.sp and ota_dc.sp drove switch phases from behavioural sources.
     - Moderate
     - clock_gen judges the gap (1.5 to 4 ns) and the decision margin (0.3 ns) as rows, with
       the real switches as its load. bootstrap.sp takes its phases from the clock generator's
       line drivers and judges the switch's excess voltage, on-resistance and turn-off. ota_dc
       drives the CMFB phases through the same drivers, and the loop decks feed every static
       phase through the drivers' 500 ohm.
     - Rows clock_gap_min, clock_gap_max, decide_margin, bootstrap_excess, bootstrap_ron and
       bootstrap_off.
   * - C10
     - About a quarter of the comments were bare labels, bench files opened with docstrings
       that listed options and steps, tables.py held dead code, and startup referred to the
       review.
     - Minor
     - The touched files were mended.
     - Reading.

4. Findings on the model, the trim and the benches
===================================================

The single converter was reviewed again before its release, against the specification, the
plan's sections on start-up and the second channel, and the benches and model as they stood
at commit 275e0e5. The table below gives each case, its severity, the fix and the bench, row
or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The controller ran frames from the moment reset was released, so while the CMFB
       settled and the OTA outputs sat at a rail the paths sampled them, and their floating
       bottom plates were kicked 199 mV over the supply at tt and 146 mV at ss_cold. The
       pending list claimed three attempts, but the note on the switch listed this cause
       among the remedies not yet taken.
     - Serious
     - The controller holds both paths tracking with the OTA in reset for STARTUP_CLOCKS
       clocks after reset (16, 2 us), and the first rising edge after the hold begins h12.
       The startup bench uses the product's count, judges every device from t = 0 with the
       controller driving the enables, and converts one frame after the hold, in which each
       switch tracks, samples and holds against both ends of the input range.
     - Rows bootstrap_voltage, startup, cmfb_recovery and startup_first_code at four
       corners. Row sequencer, which checks the enables through the hold and that the
       first frame follows it, and test_enable_schedule_is_the_controllers.
   * - B2
     - trk = p1i·t1 + p2i·t2 fell in each of the three gaps inside h12 to h15, so every
       bootstrapped switch opened and closed three extra times a conversion, and at ss_cold
       the bottom plate of the boost capacitor was released for the gap (22.4 mV).
     - Serious
     - Tracking and both top-plate lines carry the bridge term t1·t2, so they stay up from
       the h12 late rise to the end of h15. The bootstrap bench's notch is gone.
     - Row bootstrap_excess at four corners. Row clock_phases, in which the clock_gen
       bench counts any fall of trk, rst or rsti inside tracking (five with the old
       clock generator, none with the bridge).
   * - B3
     - The comparators' thresholds moved outward in the macro while the latch regenerated,
       because the OTA output common mode falls by 80 to 140 mV at every decision and the
       signal and threshold pairs shared one tail. Residues 35 to 63 mV beyond ±Vref/4
       were left at 0 at ss_cold, while the comparator bench, with an ideal 0.8 V common
       mode and tt timing, passed.
     - Serious
     - Each of the comparator's four input gates sits behind the same 10 kohm and
       0.2 pF, from the OTA output and from the ladder alike, with longer input devices and a
       wider tail, so a common-mode fall moves the threshold by 1.5 mV instead of 23 mV. The
       comparator bench runs the clock generator at its own corner, at the macro's decision
       common mode (0.78 V) with the late phases' kick, and searches both thresholds by
       successive approximation.
     - Row comparator_timing at four corners: every decision of the convert bench's runs
       whose residue lies more than 25 mV beyond ±Vref/4 must be taken, and every one more
       than 25 mV inside must be 0; four of its inputs put d1 27.5 mV on each side of each
       threshold. Rows comparator_hi_threshold and comparator_lo_threshold. Tests of
       threshold_check.
   * - D1
     - Doubling the kT/C or the OTA noise, removing the track noise, the offset or the
       settling, flipping the sign of the finite-gain term, dropping Cp from it, or giving
       path B path A's reference levels each passed every test of the model.
     - Serious
     - Known-answer runs of the model in Icarus with hand-written parameter files: the
       spread of the first decision of a repeated input near a threshold against sigma, the
       hold and amplify noise gains, a finite OTA gain against G/(1 + (Cs + Cf + Cp + Cin)/(Cf·A)),
       an offset against its input-referred code shift, short hold and amplify time constants
       against the stage equations, unequal reference levels per path, and the other path's
       coupling. Each of the mutants was applied to a copy and fails at least one of them.
     - tests/test_model_terms.py with its parameter files in tests/cases.
   * - D2
     - The trim words sat 0.025% above the transistors' residue gains. The model's array
       run drove one plate at a time and read only its own top plate, so the other path's
       plates, which sit on the OTA output while a path amplifies, were not in the charge
       transfer. The known-edit check scaled all of G - 1, while the edit widens only the MIM
       units and Cs holds extracted wiring too.
     - Serious
     - The array run reads all four top-plate currents for every plate drive, and the model
       carries the other path's plates (0.10 fF differential, -0.015% of gain). The residue fit
       takes the other path's previous decision as a term of its own, because the same coupling
       carries it over (61 to 69 uV a step); without it a two-input fit read the gains 0.013 to
       0.021% low. The known edit is expected on the MIM share of Cs, with the kit's own MIM
       equation. The stage holds about +0.012% of gain that the model lacks, which was not
       traced further; the trim_words figure is within its limit with it.
     - Row trim_words. Tests test_known_edit.py, the coupling tests of test_model_terms.py,
       and test_fit_takes_the_other_paths_decision_apart. The note on the trim words above the
       residue gains.
   * - D3
     - The SNDR signal taken as bin plus neighbour, the second harmonic dropped, the OTA
       noise gain read at the top of the sweep, the trim's cubic detrend reduced to a line, and
       MIN_END lowered from 16 to 1 each passed pytest, and a record of uneven code density was
       trimmed as if it were a ramp.
     - Serious
     - Known answers for h2, for a tone beside the signal, for the noise gain's
       frequency, for bowed ramps of 1 to 10 LSB whose words stay within 0.01%, and for a ramp
       with a few saturated conversions at one end. The trim refuses a record whose code density
       strays more than 5% from its mean over the range.
     - tests/test_linearity.py, tests/test_model.py and tests/test_trim.py
       (test_bowed_ramp_keeps_the_words, test_uneven_ramp_fails, test_sine_record_fails,
       test_few_saturated_conversions_at_an_end_fail).
   * - D4
     - The benches converted their first frame before the common mode had settled (0.891 V
       at edge 7 of settling_normal at tt, 0.824 V by edge 12): the servo operating point
       was not the periodic steady state.
     - Moderate
     - With tracking held through its gaps the common mode stays within 4 mV of the next
       frame's. The same input converted in two consecutive frames gives residues within
       0.001 mV (tt) and 0.006 mV (ss_cold) up to r3, an input-referred difference under
       1 uV, so the benches from the servo operating point keep no start-up hold.
     - The tolerance note, section 7 (two runs at reltol 1e-4, tt and ss_cold).
   * - D5
     - bench/boost_loop.sp and bench/cm_loop.sp loaded the OTA with MIM stand-ins switched
       by 10 ohm and 1e12 ohm resistors, ideal switches between blocks.
     - Moderate
     - Both benches carry the real path switches, the capacitor array, the bootstrapped
       switches, both comparators and the stage's wire estimates, with the control lines
       at fixed levels through 500 ohm, as mdac_loop does.
     - Rows cm_phase_margin (86.6 to 87.8 degrees) and boost_phase_margin (53.7 to 59.9
       degrees) at four corners.
   * - D6
     - The flow extracts one RC corner for both Liberty corners, and the hold slack of
       0.139 ns was reported without the path that set it.
     - Minor
     - The README says that the platform has one RC corner. The flow's report gives each
       Liberty corner's worst setup and hold path with its start and end points: the
       fast corner's hold is set by start into the register that reads it, an input with
       a minimum delay of 0.
     - Rows controller_hold_slack and controller_setup_slack. Tests of read_corner_paths.
   * - D7
     - Under mismatch the model's block decks draw their own devices, so one model sample
       mixes several draws and is not the transistor die of that seed, and the README said that
       the model has no offset while it reads and applies one.
     - Minor
     - The code that sets up the samples and the README say both plainly, and the README
       describes the offset that the model applies (ota_offset_uv from the stage of the blocks
       deck).
     - README, section 7, and the comment in telcyc/production.py.
   * - D8
     - Magic counted the met4 pad over each MIM unit against its met3 bottom plate (10.44 fF
       a unit), so every extracted bench saw Cs and Cf 4.3% above silicon. The summing nodes
       had 20.7 to 26.8 fF to ground and 3.5 to 7.7 fF to one another, against the
       documents' "equal crossings".
     - Minor
     - Each unit is contacted by six via3 at one edge, and the summing nodes leave each pair
       on met4 lines between grounded shields in the channels, so no met4 or met5 lies over
       a unit beyond the landing. The wiring between the plates is 0.97 fF a capacitor and
       Cs and Cf extract at 500.9 fF. The route order with the smallest imbalance was kept
       and the documents give the extracted figures.
     - Tests test_only_the_landing_lies_over_each_unit, test_every_top_plate_has_its_via3 and
       the crossing tests. The cap_array configuration (DRC, LVS, ratios).
   * - D9
     - The controller testbench's real-arithmetic margin of 0.035 code missed stage
       weights truncated by one bit, dead branches served a controller without weight pins, and
       the pending list held a figure under a key reserved for unbuilt parts.
     - Minor
     - The testbench computes the controller's integer arithmetic exactly and checks the
       stage weights after every recomputation, with words that make every weight odd. The dead
       branches, controller_ports, controller_defines and their test are removed. The pending
       list holds only the second channel, under a key with no colon.
     - Row controller_bench: clearing the least bit of any stage weight from 2 to 12
       fails it (run by hand on copies).
   * - D10
     - telcyc/model.py held 1035 lines: the block decks, their reading, the parameter file
       and the model runner.
     - Minor
     - Split into telcyc/blocks.py (the block decks and their reading),
       telcyc/model_params.py (the parameter file and its equations) and telcyc/model.py
       (compiling and running the model).
     - The model bench at tt gave the same parameter file and records bit for bit before
       and after the split.
   * - B4
     - The CI run took 40 to 56 minutes on 8 cores and 275 to 340 CPU minutes, with path_gain
       at 85 to 114.
     - Serious
     - The path gain bench and the CMFB recovery run simulate the stage with the clock
       generator's logic in XSPICE, conversions bypass devices that have not moved, and the
       model's Icarus cost per conversion was cut. The CI run of 53d2bed took 11 minutes and
       76 CPU minutes.
     - The README's table of CPU minutes for each bench, from the CI run.
   * - D11
     - README and datasheet gave commit 64a4092's figures and two closed misses, and no source
       impedance at the pins.
     - Moderate
     - Refilled from the CI run of 53d2bed; sources of at most 1 kΩ (inputs) and 50 Ω
       (references).
     - README, datasheet.
