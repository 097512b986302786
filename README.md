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
| vinp, vinn | input | 0.8 V ± 0.3 V each, from a source of at most 1 kΩ per pin |
| vrefp, vrefn | input | 1.1 V and 0.5 V, each from a source of at most 50 Ω |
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

Every figure below comes from one run of `.ci/run` on a clean clone of commit 53d2bed
(2026-12-22, 8 cores), which ended in SIGNOFF PASS for the converter and for the capacitor
array. The netlists, benches, controller and layout script are those of that commit. The
capacitor array is simulated as extracted from its layout (wiring capacitance included) and
every other block from its schematic with estimated wire loads, so the three rows that the
specification judges on the extracted array (loop phase margin, residue settling, path gain
mismatch) are judged on it. signoff/pending holds only the second input channel, a part of
the specification not built yet, which sign-off prints and does not judge.

The rows of the specification and the project's rows judged at every corner are given in the
table below. Every row is met.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ota_gain: OTA DC gain over ±0.6 V (dB) | ≥ 66 | 92.6 | 94.0 | 89.8 | 89.5 |
| loop_phase_margin: MDAC loop, amplify and hold (deg) | ≥ 60 | 79.4 | 76.0 | 76.9 | 78.3 |
| residue_settling: largest error over 2 ns before the sampling instant (mV) | ≤ 0.5 | 0.021 | 0.035 | 0.067 | 0.032 |
| convert_typical, convert_corners: largest code error (LSB) | ≤ 4 | 1 | 1 | 1 | 1 |
| comparator_timing: decisions in the macro more than 25 mV on the wrong side of a threshold | 0 | 0 | 0 | 0 | 0 |
| cm_phase_margin: SC CMFB loop (deg) | ≥ 45 | 89.8 | 90.2 | 90.5 | 88.3 |
| boost_phase_margin: smallest gain-boost loop (deg) | ≥ 45 | 56.3 | 60.1 | 57.7 | 54.0 |
| startup: supply ramp to a common mode within 50 mV of 0.8 V and charged boost capacitors (us) | ≤ 5 | 1.88 | 2.00 | 2.00 | 1.75 |
| cmfb_recovery: CMFB control at ground to settled common mode (us) | ≤ 5 | 1.13 | 0.88 | 1.07 | 1.38 |
| startup_first_code: first conversion after ready (LSB) | ≤ 4 | 1 | 1 | 1 | 1 |
| bootstrap_voltage: largest excess over the supply, four switches in the macro (mV) | ≤ 10 | 4.0 | 3.9 | 3.3 | 6.4 |
| bootstrap_excess: the same, switch alone from its drivers (mV) | ≤ 10 | 2.8 | 4.1 | 3.1 | 3.4 |
| bootstrap_ron: on-resistance over 0.5 to 1.1 V (ohm) | ≤ 300 | 147 | 143 | 223 | 147 |
| bootstrap_off: track fall to switch off (ns) | ≤ 1.5 | 1.07 | 1.43 | 1.44 | 0.83 |
| clock_gap_min, clock_gap_max: non-overlap gap (ns) | 1.5 to 4 | 2.11, 2.26 | 3.06, 3.27 | 3.05, 3.32 | 1.73, 1.86 |
| clock_phases: switch lines out of their frame, or tracking broken in its gaps | 0 | 0 | 0 | 0 | 0 |
| decide_margin: gap left after comparator and latches (ns) | ≥ 0.3 | 1.95 | 2.76 | 2.80 | 1.60 |

At every corner the hold phase sets the loop phase margin; amplify gives 89.2 to 90.2 deg at
tt and 86.0 to 94.4 deg over the corners. The startup bench runs the controller's start-up
hold and judges every device of the four bootstrapped switches from t = 0 through the supply
ramp, the hold and one frame.

The rows judged on the real-number model, and model agreement on the transistors, are given
in the table below. At every corner the model is trimmed at 1.8 V and 27 C of the same process
with its own block runs, and the convert bench converts its eight inputs with those words on
both the transistors and the model.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| dnl: largest DNL after trim (LSB) | ≤ 0.8 | 0.37 | 0.42 | 0.38 | 0.50 |
| missing_codes: missing codes after trim | 0 | 0 | 0 | 0 | 0 |
| sndr: SNDR after trim, 100.2 kHz, 0.5 dB below full scale (dB) | ≥ 54 | 59.8 | 60.1 | 59.6 | 59.1 |
| inl (stretch): largest end-point INL after trim (LSB) | ≤ 1 | 0.34 | 0.31 | 0.34 | 0.39 |
| sndr_typical (stretch): SNDR at tt (dB) | ≥ 58 | 59.8 | | | |
| model_agreement: model against transistors, eight DC inputs, same words (LSB) | ≤ 2 | 1 | 1 | 1 | 1 |
| model_trim: trims of the model that found no words | 0 | 0 | 0 | 0 | 0 |

Power at tt, 1.8 V and 27 C is 1.10 mW against 3 mW (row power). The largest absolute device
voltage in the four switches is 1.804 V at tt and 1.985 V at ff_hot.

The rows judged over 16 mismatch samples at tt are given in the table below.

| Row | Limit | Mean | Sigma | Mean ± 3 sigma |
|---|---|---|---|---|
| path_gain_mismatch: path gain mismatch before trim (%) | ±1 at 3 sigma | +0.001 | 0.022 | -0.066 to +0.069 |
| convert_mismatch: code error around the die's offset, two inputs near ±Vref/4 (LSB) | ≤ 4 each | 0.25 | 0.26 | largest 0.5 |
| offset_mismatch: offset, untrimmed, reported (LSB) | none | +0.6 | 6.4 | -18.6 to +19.8 |
| comparator_hi_threshold: threshold error of xcmp_hi (mV) | ±50 at 3 sigma | +13.9 | 7.5 | -8.7 to +36.5 |
| comparator_lo_threshold: threshold error of xcmp_lo (mV) | ±50 at 3 sigma | -13.3 | 4.2 | -25.7 to -0.8 |

Over the model's 8 mismatch samples at tt (rows dnl_mismatch and model_trim_mismatch) the
largest DNL after trim lies between 0.37 and 0.42 LSB against 0.8, no code is missing, every
trim finds its words, the largest INL lies between 0.29 and 0.49 LSB and the SNDR between 59.4
and 59.8 dB.

The rows judged at tt alone on the trim and the controller are given in the table below.

| Row | Limit | Figure |
|---|---|---|
| trim_words: trim words against the transistors' residue gains, and against the known edit (%) | ≤ 0.05 | 0.025 |
| controller_bench: failed checks of the controller bench around the model | 0 | 0 |
| controller_reset: unknown outputs after reset | 0 | 0 |
| controller_setup_slack: worst setup slack, slow and fast corners, routed (ns) | ≥ 0 | 33.89 |
| controller_hold_slack: worst hold slack, slow and fast corners, routed (ns) | ≥ 0 | 0.181 |
| controller_route: routing violations | 0 | 0 |
| sequencer: failed checks of the sequencer testbench | 0 | 0 |

The trim bench runs the residue runs of the path gain bench and the model's production trim on
the drawn array and on a copy whose sampling capacitors are edited by +1% (path A) and -0.6%
(path B). The residue gains are 2.000189 and 2.000095 on the drawn array, where the trim gives
1.999695 and 1.999756, and 2.009928 and 1.994259 on the edited one, where it gives 2.009690
and 1.993794. The words move from the drawn to the edited array within 0.0012% of what the
edit predicts.

The figures that the benches print beside the rows are given in the table below.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| amplify window, phase start to the sampling path's early fall, 49% duty (ns) | 58.5 | 57.3 | 57.2 | 59.0 |
| clock edge to dec_hi/dec_lo, minimum and maximum, convert bench (ns) | 3.486, 3.718 | 4.960, 5.242 | 5.004, 5.307 | 2.806, 3.003 |
| the same, clock_gen bench (ns) | 3.55, 3.72 | 5.08, 5.29 | 5.09, 5.40 | 2.89, 3.07 |
| path gains A and B of the trim words, model at 1.8 V, 27 C (convert) | 1.999695, 1.999756 | 1.999756, 1.999817 | 1.999756, 1.999817 | 1.999695, 1.999756 |
| offset (LSB) and gain error (%), untrimmed | -0.04, 0.14 | -0.04, 0.14 | -0.04, 0.14 | -0.16, 0.18 |
| output common mode of the ota_dc bench (V) | 0.785 | 0.784 | 0.785 | 0.794 |

Three planted faults are run at every sign-off of the converter and each is caught: the NMOS
gain-boost amplifiers left unconnected fail ota_gain (54.7 to 61.2 dB), the reference ladder's
threshold taps placed one unit from each end fail dnl on the model (DNL of 128.4 to 129.0 LSB,
932 missing codes at every corner), and start read one clock late fails the sequencer row (two
failed checks). A fourth, one unit of the capacitor array strapped to the other path, fails
the array's LVS in its own configuration. The array is clean in Magic's and KLayout's DRC and
matches its schematic in netgen, and its ratio mismatch between the paths (row
path_ratio_mismatch) lies within -0.059% to +0.057% at three sigma at every corner.

The crossing corners that the ranges allow beyond the four of the sign-off (slow and cold at
1.98 V, fast and hot at 1.62 V, each process against the other passives, sf and fs) are run
outside CI by `make crossings`. doc/crossings.rst records every figure of its run on commit
c9799e2, in which no row was missed. That run predates the present comparators, the bridged
tracking, the start-up hold and the array's present routing, and has not been repeated on
the netlists of commit 53d2bed.

## 4. Simulation cost

The CPU minutes of each bench in the same CI run are given in the table below, summed over
its corners and samples as each bench printed them. In that run a whole-macro conversion
cost 0.39 to 0.41 CPU minutes per simulated microsecond, the settling runs at their tighter
tolerance 0.99 to 1.10, and the stage runs of the path gain bench 0.13 to 0.15;
doc/tolerance.rst gives the study that chose the tolerances.

| Bench | Runs | CPU minutes |
|---|---|---|
| convert | 4 corners, two conversion runs, the model's block runs at the corner and at 1.8 V, 27 C, trim and DC conversions on the model | 16.5 |
| startup | 4 corners, the ramp run and the CMFB recovery stage run | 9.9 |
| model | 4 corners and 8 mismatch samples at tt; block runs, trim ramp, linearity ramp and sine | 9.3 |
| settling | 4 corners, two runs each | 9.1 |
| controller_flow | one ORFS run on two cores | 7.1 |
| path_gain | 16 mismatch samples at tt, stage runs | 4.9 |
| trim | tt: two residue runs and two sets of model block runs and trims | 4.3 |
| comparator | 16 mismatch samples at tt | 4.0 |
| planted faults | the ladder fault reruns the model at 4 corners, the boost fault ota_dc | 4.0 |
| clock_gen | 4 corners | 2.5 |
| bootstrap, ota_dc, mdac_loop, boost_loop, cm_loop | 4 corners each | 3.1 |
| cap_array configuration, sequencer, controller_bench | | under 1 |
| total | | about 75 |

The whole of `.ci/run` took 11.0 minutes of wall time on 8 cores and 76 CPU minutes (user and
system, the Python environment and the tests included), against the budget of 180. The
converter's rows took 562 s of wall time and its planted faults 70 s; the trim bench ends the
rows.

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
| make crossings | each block's shortest bench at the crossing corners, written to doc/crossings.rst (outside CI, about 24 CPU minutes in its run on commit c9799e2) |
| make plots | the layout plot, with KLayout's Python module ($PYTHON_EXE), and the model's DNL, INL and spectrum plots from a model run folder (MODEL_RUN, MODEL_LABEL), with matplotlib |
| make flow | the controller through the stock ORFS flow into build/flow, printing its slack and routing figures (7.1 CPU minutes as the controller_flow bench of the CI run) |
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

Under mismatch the converter's offset reaches -18.6 to +19.8 LSB at three sigma, from the
shared OTA. The specification reports offset untrimmed.

The controller's SDC takes 2.81 ns as the earliest decision after a clock edge, while the
convert bench's earliest decision is 2.806 ns at ff_hot. The minimum bound sets only the hold
checks of the decision pins, and the routed controller's worst hold slack over both Liberty
corners is 0.181 ns, so a decision 4 ps earlier leaves at least 0.176 ns.

In the ota_dc bench the SC CMFB holds the output common mode at 0.784 to 0.794 V over the
corners. The array keeps met4 and met5 off each MIM unit beyond its via3 landing, because
Magic does not treat capm as a shield between met4 and met3. The model bench's array run at tt
reads Cs and Cf at 500.93 fF, of which the trim bench takes 99.81% as MIM. The OTA's slew rate
and loaded gain-bandwidth have no bench of their own; the settling row judges their effect.

The model takes its clock-to-decision delay (3.5 ns) and its amplify window (58.5 ns) as fixed
values near the tt runs rather than from runs at each corner; they place the decision pins'
edges and set a settling term below 1e-6. The model applies the OTA's input offset,
ota_offset_uv, at its summing node in the hold and in every amplify phase. The value is the
gate difference that holds the output at zero in the stage of the blocks deck, with path A
amplifying at the zero decision. It is below 1 nV at the nominal corners and lies between
-0.60 and +2.84 mV over the model's 8 mismatch samples at tt, from the stage's own draw. It
holds neither the switches' charge injection nor the comparators' offsets, so it is not the
macro's offset of the same seed. Under mismatch each block deck of the model draws its own
devices (the array alone, the stage and the sampling bench of the blocks deck, and the
comparator deck), so one model sample mixes several draws and is not the transistor die of
the same seed. The OTA noise is integrated from 10 kHz, so flicker noise is left out, and
slewing is not modelled.

The model carries the other path's plates coupled onto the top plates (0.034 fF differential
onto path A and 0.033 fF onto path B in the model bench's array run at tt), and the residue
fit takes the other path's previous decision, which the same coupling carries over, as a term
of its own. The trim words lie 0.025% (path A) and 0.017% (path B) below the transistors'
residue gains in the trim bench. The terms of that difference were traced on commit e75e6a1,
whose array had the earlier routing, in the note on the trim words above the residue gains,
which left a gain term of about +0.012% in the stage that the model lacks; the trace has not
been repeated on the present array.
