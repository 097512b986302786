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
                              telcyc_ctrl (frame counter, enables, raw[23:0]) ◄── dec_hi/dec_lo
```

A conversion takes 16 half periods. Both paths track the input for 250 ns (h12 to h15) while the
OTA is reset. Path A then holds the sample for the first decision (h0), and the paths take turns
amplifying and sampling (h1 to h11), so that twelve decisions d1 to d12 are taken. The code is

    D = Σ(k=1..11) dk·(Pk−1 − Pk) + d12·P11/2,    code = clamp(floor(512·(D + 1)), 0, 1023)

with P0 = 1 and Pk = Pk−1·w of the path that formed residue k (path B for odd k), and
w = 1/G in unsigned Q0.16. Python's reconstruction (telcyc/reconstruct.py) carries D to 20
fractional bits.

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
| run1, hold1, track1 | input | enables of the phi1 switches, launched on the falling edge |
| run2, track2 | input | enables of the phi2 switches, launched on the rising edge |
| dec_hi, dec_lo | output | frozen decision of the running phase, changing one gap after each clock edge |

The controller (rtl/telcyc_ctrl.sv) runs frames continuously from reset. It reads start at the
beginning of h12, which marks the sample closed at the end of h15 as wanted, and pulses valid for
one clock with raw[23:0] (d1 in raw[23:22], each decision as {hi, lo}) only for marked frames.

## 3. Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 1c8eec7
(2026-12-20, 8 cores), the run that ended in SIGNOFF OPEN. All of them are schematic figures: every block is simulated from its SPICE netlist with estimated
wire loads, and no layout has been extracted yet. A row marked extracted in the specification
(loop phase margin, residue settling, path gain mismatch) is therefore met on the schematic
only, and stays to be shown on the extracted capacitor array.

The rows of the specification that have a transistor-level bench are given in the table below.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ota_gain: OTA DC gain over ±0.6 V (dB) | ≥ 66 | 92.6 | 94.0 | 89.8 | 89.5 |
| loop_phase_margin: MDAC loop, amplify and hold (deg) | ≥ 60 | 69.0 | 65.0 | 66.2 | 69.1 |
| residue_settling: error at the sampling instant (mV) | ≤ 0.5 | 0.166 | 0.008 | 0.064 | 0.053 |
| convert_typical, convert_corners: largest code error (LSB) | ≤ 4 | 1 | 1 | 1 | 1 |
| cm_phase_margin: SC CMFB loop (deg) | ≥ 45 | 85.8 | 82.7 | 84.4 | 85.6 |
| boost_phase_margin: smallest gain-boost loop (deg) | ≥ 45 | 56.0 | 59.9 | 57.4 | 53.6 |
| startup: supply ramp to settled common mode and boost capacitors (us) | ≤ 5 | 2.25 | 2.44 | 2.44 | 2.07 |
| power: supplies, references and bias at 1 MS/s (mW) | ≤ 3 | 1.09 | | | |
| bootstrap_voltage: largest device voltage in a bootstrapped switch (V) | ≤ 1.98 | 1.93 | 1.81 | 1.76 | **2.06** |

Path gain mismatch before trim, from 16 mismatch samples at tt, lies between -0.108% and
+0.086% at three sigma (mean -0.011%, sigma 0.032%), against the ±1% row. The project's own
row bootstrap_voltage is missed at ff_hot: the bottom plate of the boost capacitor undershoots
by about 80 mV when a switch turns on, and this stays on the pending list until the switch is
reworked. Offset and gain error are reported untrimmed: -0.10 to +0.02 LSB and 0.17% to 0.22%.

The benches also print the figures that the design review asked to see beside the rows, listed
in the table below.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| amplify window, phase start to the sampling path's early fall, 49% duty (ns) | 58.5 | 57.3 | 57.2 | 59.0 |
| clock edge to dec_hi/dec_lo, minimum and maximum (ns) | 3.55, 3.63 | 5.06, 5.22 | 5.13, 5.26 | 2.88, 2.95 |
| path gains A and B from residues at 1.8 V, 27 C | 2.00034, 2.00039 | 2.00016, 2.00045 | 2.00016, 2.00045 | 1.99969, 1.99965 |

The project's row sequencer runs the controller's self-checking testbench in Icarus, with
start held low for several frames and then raised just before and just after h12 begins; it
counts no failure. Two planted faults are run at every sign-off. The NMOS gain-boost
amplifiers left unconnected must fail ota_gain, and start read one clock
late must fail the sequencer row.

The rows of the real-number model, the trim, the controller's bench with the model and its
flow are not built yet and stand in signoff/pending, so the sign-off ends in SIGNOFF OPEN.

A whole-macro transient cost 1.85 to 1.96 CPU minutes per simulated microsecond in the same
run (convert at each corner, with all 8 cores loaded and each conversion split over two
ngspice processes), against a budget of 2, so the margin is thin. The whole of `.ci/run` took
34 minutes of wall time on 8 cores, of which the sign-off took 33.

## 4. Commands

Two commands set up a fresh machine and run everything the project needs. Both create a
Python environment in build/venv with NumPy and pytest.

    make          # the main job: converts four DC inputs at tt with the whole macro and prints the codes
    make check    # the tests (pytest)

`make signoff` runs the sign-off, and `.ci/run` is the whole CI job from a clean clone.

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog
13 with its ngspice bridge (ivlng), Python 3.11, the sky130A PDK under $PDK_ROOT, and `signoff`,
the sign-off command that judges every row of the specification. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending.

## 5. Repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block; the leaves are listed in signoff/telcyc.toml, the levels (ota, stage, telcyc_core) are included by the benches |
| bench/ | ngspice decks and the whole-macro command benches |
| rtl/ | the controller |
| tb/ | the controller's wrapper for ngspice d_cosim runs |
| telcyc/ | Python package: corners, sizing tables and their generator, reconstruction, residue fit, macro runs |
| tests/ | pytest cases, and planted faults in tests/faults |
| doc/ | design review table and design failure notes |
| signoff/ | sign-off configuration, the locked limits and the pending list |

## 6. Known weaknesses of the first cut

The OTA slews at 97 V/us at ss_hot, short of the 100 V/us design budget, and its loaded
gain-bandwidth at ss_hot is 91 MHz against a budget of 100 MHz at typical. The settling row
is still met there with margin. The OTA takes 0.89 mW of its 0.9 mW budget. The SC CMFB
control node has no DC path, so a plain operating point starts with the outputs at the
supply. The macro benches start from an operating point in which a DC servo stands in for
the settled CMFB charge, and the startup bench shows the real start from a supply ramp.

XSPICE bridges make ngspice tighten its truncation-error control sevenfold for the whole
circuit. The command benches keep trtol at 7 (`set xtrtol=7`) and tighten reltol to 5e-4
instead, which holds residues within 0.11 mV of a run at trtol 1.
