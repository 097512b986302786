# Telcyc

Telcyc is a 10-bit, 1 MS/s double-sampled cyclic ADC hard macro for the SKY130 process,
for the housekeeping inputs of a microcontroller. One 1.5-bit stage recirculates its residue
through two capacitor paths that share a gain-boosted folded-cascode OTA and a two-comparator
sub-ADC, so a residue is formed every half period of the 8 MHz clock. Each path's residue gain
is measured at test (1.8 V, 27 C) and stored as a weight word, which the reconstruction applies
at every supply and temperature. Full scale is ±0.6 V differential around 0.8 V.

## 1. Block diagram

```
 vinp/vinn ──[bootstrap A]──┐                                  ┌──[bootstrap B]── vinp/vinn
                  ┌─────────┴─────────┐              ┌─────────┴─────────┐
  vrefp/vrefn ────┤ path_switches A   │              │ path_switches B   ├──── vrefp/vrefn
                  │ Cs, Cf (cap_array)│              │ Cs, Cf (cap_array)│
                  └───────┬───────────┘              └───────────┬───────┘
                          └──────────► ota (ota_core, ◄──────────┘
                                       boost_amp_n/p, cmfb)
                                              │ outp/outn
                        comparator ±Vref/4 ◄──┘ SR latch ─► clock_gen decision latch ─► dec_hi/dec_lo
  clk ──► clock_gen (phases, early phases, strobe, enable latches, drivers) ◄── run1 hold1 track1 run2 track2
  ibias ──► bias              ref_ladder (±Vref/4 thresholds, 0.8 V common mode)
                              telcyc_ctrl (frame counter, enables, raw[23:0], code[9:0]) ◄── dec_hi/dec_lo, weight_a/b
```

A conversion takes 16 half periods. Both paths track the input for 250 ns (h12 to h15) while the
OTA is reset. Path A then holds the sample for the first decision (h0), and the paths take turns
amplifying and sampling (h1 to h11), so that twelve decisions d1 to d12 are taken. The code is

    D = Σ(k=1..11) dk·(Pk−1 − Pk) + d12·P11/2,    code = clamp(floor(512·(D + 1)), 0, 1023)

with P0 = 1 and Pk = Pk−1·w of the path that formed residue k (path B for odd k), and
w = 1/G in unsigned Q0.16. Python's reconstruction (telcyc/reconstruct.py) carries D to 20
fractional bits.

A real-number SystemVerilog model (model/telcyc_model.sv) takes its parameters from block runs
at each corner and sample, and carries the long records: the production trim, the code-density
linearity and the 100 kHz spectrum. The trim procedure (telcyc/trim.py) finds the two weight
words from a code-density ramp. doc/datasheet.rst is the datasheet.

The capacitor array (layout/cap_array.py) is drawn as sixteen 0.25 pF MIM units in a
common-centroid placement inside a ring of dummies. Each unit is contacted by six via3 at one
edge, and the summing nodes leave each pair on met4 lines between grounded shields in the
channels, then run on met4 and met5 of equal length around the array, each crossing every
other three times. Its plot is doc/plots/cap_array.png.

## 2. Ports

The macro ports are listed in the table below.

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog, 1.62 to 1.98 V |
| vddd, vssd | supply | clock generator and drivers, same range |
| vinp, vinn | input | 0.8 V ± 0.3 V each |
| vrefp, vrefn | input | 1.1 V and 0.5 V |
| ibias | input | 10 uA into a diode-connected NMOS |
| clk | input | 8 MHz, duty 50 ± 1% |
| run1, hold1, track1 | input | enables of the phi1 switches, launched on the falling edge, settled at least 1 ns before the rising edge that opens their phase |
| run2, track2 | input | enables of the phi2 switches, launched on the rising edge, settled at least 1 ns before the falling edge that opens their phase |
| dec_hi, dec_lo | output | frozen decision of the running phase, changing one gap after each clock edge |

The controller (rtl/telcyc_ctrl.sv) holds both paths tracking, with the OTA in reset, for
STARTUP_CLOCKS clocks after reset is released (parameter, 16 in the product, 2 us at 8 MHz),
so that no path samples an OTA output before the common mode has settled. It then runs frames
continuously, and the first rising edge after the hold begins h12 of the first frame. Its
ports are listed in the table below.

| Port | Direction | Description |
|---|---|---|
| clk, rst_n | input | the macro's clock, and an asynchronous reset that clears every register except the stage weights, which it sets to those of two 0x8000 words |
| start | input | read as h12 begins; marks the sample that closes at the end of h15 |
| dec_hi, dec_lo | input | the macro's decision pins, captured on the edge that ends each phase |
| run1, hold1, track1, run2, track2 | output | the macro's enables |
| raw[23:0] | output | d1 to d12 of the last frame, d1 in raw[23:22], each decision as {hi, lo}; changes once a frame, at the falling edge that ends h12, also for frames that start did not mark |
| valid | output | one clock high from that edge, only for marked frames |
| weight_a[15:0], weight_b[15:0] | input | the trim words of paths A and B, w = 1/G in unsigned Q0.16; the stage weights are recomputed in 177 clocks after a change, and a frame that overlaps a change or the recomputation is not valid |
| code[9:0] | output | the reconstructed code of the frame in raw, with valid |

The real-number model (model/telcyc_model.sv) has the macro's own ports, so that the controller
drives it exactly as it drives the transistors. Its ports are listed in the table below.

| Port | Direction | Description |
|---|---|---|
| vinp, vinn, vrefp, vrefn | input, real | input and references in volts |
| clk, run1, hold1, track1, run2, track2 | input | as on the macro |
| dec_hi, dec_lo | output | as on the macro |

Its parameters are read at time 0 from the file that the plusarg +model_params names. A bench
writes that file in its own run folder from block runs at its corner and sample. The noise seed
is +model_seed.

A trim record is the ramp's raw words in the controller's format, one six-digit hexadecimal word
a line, d1 in raw[23:22], with anything after '#' ignored. telcyc.trim.trim(record) returns
(weight_a, weight_b), or raises TrimError with its reason. A record whose code density is
not even over the range (a stretch more than 5% from the mean) is refused, because only a
ramp gives the words.

## 3. Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 64a4092
(2026-12-21, 8 cores), which ended in SIGNOFF OPEN for the converter and SIGNOFF PASS for the
capacitor array. The capacitor array is simulated as extracted from its layout (wiring
capacitance included) and every other block from its schematic with estimated wire loads,
so the three rows that the specification judges on the extracted array (loop phase margin,
residue settling, path gain mismatch) are judged on it.

The rows of the specification and the project's rows judged at every corner are given in the
table below. A figure in bold is missed and stands on the pending list.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ota_gain: OTA DC gain over ±0.6 V (dB) | ≥ 66 | 92.6 | 94.0 | 89.8 | 89.5 |
| loop_phase_margin: MDAC loop, amplify and hold (deg) | ≥ 60 | 69.3 | 66.4 | 66.7 | 68.9 |
| residue_settling: largest error over 2 ns before the sampling instant (mV) | ≤ 0.5 | 0.005 | 0.040 | 0.006 | 0.016 |
| convert_typical, convert_corners: largest code error (LSB) | ≤ 4 | 1 | 1 | 1 | 1 |
| cm_phase_margin: SC CMFB loop (deg) | ≥ 45 | 85.8 | 82.7 | 84.4 | 85.6 |
| boost_phase_margin: smallest gain-boost loop (deg) | ≥ 45 | 56.0 | 59.9 | 57.4 | 53.6 |
| startup: supply ramp to a common mode within 50 mV of 0.8 V and charged boost capacitors (us) | ≤ 5 | 2.44 | 2.38 | 1.94 | 1.69 |
| cmfb_recovery: CMFB control at ground to settled common mode (us) | ≤ 5 | 1.13 | 0.88 | 1.00 | 1.50 |
| startup_first_code: first conversion after ready (LSB) | ≤ 4 | 1 | 1 | 0 | 1 |
| bootstrap_voltage: largest excess over the supply, four switches in the macro (mV) | ≤ 10 | **199** | **146** | 3.8 | 6.2 |
| bootstrap_excess: the same, switch alone from its drivers (mV) | ≤ 10 | 2.8 | **22.4** | 3.1 | 3.4 |
| bootstrap_ron: on-resistance over 0.5 to 1.1 V (ohm) | ≤ 300 | 147 | 143 | 223 | 147 |
| bootstrap_off: track fall to switch off (ns) | ≤ 1.5 | 1.07 | 1.43 | 1.44 | 0.83 |
| clock_gap_min, clock_gap_max: non-overlap gap (ns) | 1.5 to 4 | 2.09, 2.25 | 3.04, 3.27 | 3.05, 3.31 | 1.71, 1.86 |
| decide_margin: gap left after comparator and latches (ns) | ≥ 0.3 | 2.01 | 2.82 | 2.83 | 1.65 |

The rows judged on the real-number model, and model agreement on the transistors, are given
in the table below. At every corner the model is trimmed at 1.8 V and 27 C of the same process
with its own block runs, and the convert bench converts its eight inputs with those words on
both the transistors and the model.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| dnl: largest DNL after trim (LSB) | ≤ 0.8 | 0.37 | 0.32 | 0.32 | 0.44 |
| missing_codes: missing codes after trim | 0 | 0 | 0 | 0 | 0 |
| sndr: SNDR after trim, 100.2 kHz, 0.5 dB below full scale (dB) | ≥ 54 | 59.7 | 60.1 | 59.5 | 59.0 |
| inl (stretch): largest end-point INL after trim (LSB) | ≤ 1 | 0.48 | 0.34 | 0.44 | 0.42 |
| sndr_typical (stretch): SNDR at tt (dB) | ≥ 58 | 59.7 | | | |
| model_agreement: model against transistors, eight DC inputs, same words (LSB) | ≤ 2 | 1 | 1 | 1 | 1 |
| model_trim: trims of the model that found no words | 0 | 0 | 0 | 0 | 0 |

Power at tt, 1.8 V and 27 C is 1.10 mW against 3 mW (row power). The largest absolute device
voltage in the four switches is 1.998 V at tt and 1.986 V at ff_hot.

The rows judged over 16 mismatch samples at tt are given in the table below.

| Row | Limit | Mean | Sigma | Mean ± 3 sigma |
|---|---|---|---|---|
| path_gain_mismatch: path gain mismatch before trim (%) | ±1 at 3 sigma | +0.013 | 0.036 | -0.097 to +0.122 |
| convert_mismatch: code error around the die's offset, two inputs near ±Vref/4 (LSB) | ≤ 4 each | 0.13 | 0.22 | largest 0.5 |
| offset_mismatch: offset, untrimmed, reported (LSB) | none | +1.7 | 7.8 | -21.8 to +25.2 |
| comparator_hi_threshold: threshold error of xcmp_hi (mV) | ±50 at 3 sigma | +7.0 | 5.9 | -10.6 to +24.7 |
| comparator_lo_threshold: threshold error of xcmp_lo (mV) | ±50 at 3 sigma | -5.3 | 6.8 | -25.6 to +15.0 |

Over the model's 8 mismatch samples at tt (rows dnl_mismatch and model_trim_mismatch) the
largest DNL after trim lies between 0.37 and 0.44 LSB against 0.8, no code is missing, every
trim finds its words, the largest INL lies between 0.30 and 0.43 LSB and the SNDR between 59.5
and 59.7 dB.

The rows judged at tt alone on the trim and the controller are given in the table below.

| Row | Limit | Figure |
|---|---|---|
| trim_words: trim words against the transistors' residue gains, and against the known edit (%) | ≤ 0.05 | 0.025 |
| controller_bench: failed checks of the controller bench around the model | 0 | 0 |
| controller_reset: unknown outputs after reset | 0 | 0 |
| controller_setup_slack: worst setup slack, slow and fast corners, routed (ns) | ≥ 0 | 34.62 |
| controller_hold_slack: worst hold slack, slow and fast corners, routed (ns) | ≥ 0 | 0.139 |
| controller_route: routing violations | 0 | 0 |
| sequencer: failed checks of the sequencer testbench | 0 | 0 |

The trim bench runs the residue runs of the path gain bench and the model's production trim on
the drawn array and on a copy whose sampling capacitors are edited by +1% (path A) and -0.6%
(path B). The residue gains are 1.999382 and 1.999429 on the drawn array, where the trim gives
1.999878 for both paths, and 2.009429 and 1.993686 on the edited one, where it gives 2.009567
and 1.994158. The words move from the drawn to the edited array within 0.016% of what the edit
predicts.

The figures that the benches print beside the rows are given in the table below.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| amplify window, phase start to the sampling path's early fall, 49% duty (ns) | 58.5 | 57.3 | 57.2 | 59.0 |
| clock edge to dec_hi/dec_lo, minimum and maximum (ns) | 3.50, 3.72 | 4.96, 5.26 | 5.04, 5.32 | 2.82, 2.98 |
| path gains A and B of the trim words, model at 1.8 V, 27 C (convert) | 1.99988, 1.99988 | 1.99994, 1.99994 | 1.99994, 1.99994 | 1.99988, 1.99988 |
| offset (LSB) and gain error (%), untrimmed | -0.10, 0.18 | 0.02, 0.17 | 0.02, 0.17 | -0.10, 0.18 |

Four planted faults are run at every sign-off and each is caught: the NMOS gain-boost
amplifiers left unconnected fail ota_gain, the reference ladder's threshold taps placed one
unit from each end fail dnl on the model (DNL of 139 to 141 LSB, 932 missing codes at tt),
start read one clock late fails the sequencer row, and one unit of the capacitor array
strapped to the other path fails the array's LVS. The array is clean in Magic's and
KLayout's DRC and matches its schematic in netgen, and its ratio mismatch between the paths
(row path_ratio_mismatch) lies within -0.057% to +0.054% at three sigma at every corner.

The crossing corners that the ranges allow beyond the four of the sign-off (slow and cold at
1.98 V, fast and hot at 1.62 V, each process against the other passives, sf and fs) are run
outside CI by `make crossings`, and doc/crossings.rst records every figure; no row is missed
there.

## 4. Simulation cost

The CPU minutes of each bench in the same CI run are given in the table below, summed over
its corners and samples, with every core loaded. A whole-macro run at the conversion benches'
tolerances cost 1.1 CPU minutes per simulated microsecond, and 3.1 to 3.4 at the
settling tolerance; doc/tolerance.rst gives the study that chose them.

| Bench | Runs | CPU minutes |
|---|---|---|
| path_gain | 16 mismatch samples at tt | 85 |
| startup | 4 corners, two runs each | 51 |
| convert | 4 corners, two conversion runs, the model's block runs at the corner and at 1.8 V, 27 C, trim and DC conversions on the model | 43 |
| settling | 4 corners, two runs each | 28 |
| model | 4 corners and 8 mismatch samples at tt; block runs, trim ramp, linearity ramp and sine | 20 |
| controller_flow | one ORFS run on two cores | 15 |
| trim | tt: two residue runs and two sets of model block runs and trims | 11 |
| planted faults | the ladder fault reruns the model at 4 corners | about 8 |
| clock_gen | 4 corners | 8 |
| comparator | 16 mismatch samples at tt | 2 |
| bootstrap, ota_dc, mdac_loop, boost_loop, cm_loop | 4 corners each | 5 |
| cap_array configuration, sequencer, controller_bench | | under 1 |
| total | | about 275 |

The whole of `.ci/run` took 40 minutes of wall time on 8 cores. The controller flow starts
late in the run, because sign-off runs the benches in the order of their rows, and its 12
minutes on two cores end the specification's part of the run.

## 5. Commands

Two commands set up a fresh machine and run everything the project needs. Both create a
Python environment in build/venv with NumPy, gdstk and pytest.

    make          # the main job: converts four DC inputs at tt with the whole macro and prints the codes
    make check    # the tests (pytest)

The other targets are listed in the table below.

| Target | What it does |
|---|---|
| make layout | draws the capacitor array into build/gds/cap_array.gds |
| make signoff | the sign-off of both configurations |
| make crossings | each block's shortest bench at the crossing corners, written to doc/crossings.rst (outside CI, about 24 CPU minutes) |
| make plots | the layout plot, with KLayout's Python module ($PYTHON_EXE), and the model's DNL, INL and spectrum plots from a model run folder (MODEL_RUN, MODEL_LABEL), with matplotlib |
| make flow | the controller through the stock ORFS flow into build/flow, printing its slack and routing figures (about 17 CPU minutes) |
| make tables | the gm/ID and delay tables, after a kit update |

`.ci/run` is the whole CI job from a clean clone: the tests, the layout, and `signoff run` on
every configuration in signoff/.

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog
13 with its ngspice bridge (ivlng), Python 3.11, the sky130A PDK under $PDK_ROOT, Magic, netgen
and KLayout for the array's checks, and `signoff`, the sign-off command that judges every row of
the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, signoff/pending.

## 6. Repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block; the leaves are listed in signoff/telcyc.toml, the levels (ota, stage, telcyc_core) are included by the benches |
| bench/ | ngspice decks and the whole-macro command benches |
| layout/ | the gdstk script of the capacitor array and its plot |
| rtl/ | the controller |
| model/ | the real-number model |
| flow/ | the controller's ORFS configuration, SDC and run script |
| tb/ | the controller's testbenches, the model's conversion testbench and the wrapper for ngspice d_cosim runs |
| telcyc/ | Python package: corners, sizing tables and their generator, reconstruction, residue fit, measurements, macro runs, stage runs with the clock generator's logic, the model's block decks, parameters and runs, trim, linearity, crossing runs |
| tests/ | pytest cases, inputs in tests/cases, and planted faults in tests/faults |
| doc/ | datasheet, design review, tolerance study, crossing runs, design failure notes, and the plots with their scripts |
| signoff/ | sign-off configurations, the locked limits and the pending list |

## 7. Known weaknesses

The bootstrapped switches are not yet within 10 mV of the supply everywhere. Before the CMFB
has settled after a supply ramp, the OTA outputs sit at the rails, and when a sampling path's
switches open its floating bottom plates (the switches' outputs) are kicked up to 0.2 V over
the supply at tt and ss_cold. At ss_cold the clock generator's track line drops in the
non-overlap gap in the middle of tracking, and the bottom plate of the boost capacitor is
released for that gap. Both rows stand on the pending list, with three recorded attempts.

At the slow corners the comparators decide late in the macro. The strobe, the latching of the
other comparator and the opening late-phase switches all kick the OTA output while the latch
regenerates, so residues 40 to 63 mV outside ±Vref/4 give d = 0 at ss_cold. The redundancy
absorbs it and every code is right, but the comparator bench, which does not see the kicks,
overstates the margin. It also costs the settling bench its largest step in path B at
ss_cold: r4 = -0.185 V was left undecided there, so the adjacent pair that the bench picks
steps path B by 0.196 V instead of about 0.41 V as at the other corners. Three remedies were
tried and are recorded in the note on the comparators' late decisions. The best, a later fall
of the late phase with a tail switch for each input pair, brought ss_cold to 26 mV outside,
but the comparator bench then found no threshold on 3 of its 16 samples, so it was not kept.
The item stands on the pending list.

Under mismatch the converter's offset reaches -22 to +25 LSB at three sigma, from the shared
OTA. The specification reports offset untrimmed.

The SC CMFB holds the output common mode 15 to 28 mV above 0.8 V over the corners. Magic
does not treat capm as a shield between met4 and met3, so the extracted array carries about
10 fF a unit more than the real one, the same for every unit. The OTA's slew rate and loaded
gain-bandwidth have no bench of their own; the settling row judges their effect.

The model takes its clock-to-decision delay (3.5 ns) and its amplify window (58.5 ns) as fixed
values from the tt runs rather than from runs at each corner; they place the decision pins'
edges and set a settling term below 1e-6. The model applies the OTA's input offset,
ota_offset_uv, at its summing node in the hold and in every amplify phase. The value is the
gate difference that holds the output at zero in the stage of the blocks deck, with path A
amplifying at the zero decision. It is below 1 nV at the nominal corners and lay between -0.6
and +2.8 mV over the model's 8 mismatch samples at tt, from the stage's own draw. It holds
neither the switches' charge injection nor the comparators' offsets, so it is not the macro's
offset of the same seed. Under mismatch each block deck of the model draws its own devices
(the array alone, the stage and the sampling bench of the blocks deck, and the comparator
deck), so one model sample mixes several draws and is not the transistor die of the same
seed. The OTA noise is integrated from 10 kHz, so flicker noise is left out, and slewing is
not modelled.

The model carries the other path's plates coupled onto the top plates (0.10 fF
differential, -0.015% of gain). The residue fit takes the other path's previous decision,
which the same coupling carries over (61 to 69 uV a step), as a term of its own. The stage
holds a further +0.012% of gain that the model lacks, which was not traced.
