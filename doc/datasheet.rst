=========================================================
Telcyc 10-bit 1 MS/s double-sampled cyclic ADC, SKY130
=========================================================

1. Description
==============

Telcyc is a 10-bit, 1 MS/s analog-to-digital converter hard macro for the SKY130 process,
made for the housekeeping inputs of a microcontroller. One 1.5-bit stage recirculates its
residue through two capacitor paths that share a gain-boosted folded-cascode OTA and a
two-comparator sub-ADC, so that a residue is formed in every half period of the 8 MHz clock.
Both paths sample the input through bootstrapped switches. A conversion takes twelve
decisions in 16 half periods, and the controller reconstructs the code from them with one
weight word for each path.

The two paths' residue gains differ by up to about 0.07% on a die (three sigma over the 16
mismatch samples of the CI run named in section 3). A tester measures them once, at 1.8 V
and 27 C, from a code-density ramp, and stores them as the words weight_a and weight_b. The
reconstruction uses the same words at every supply and temperature.

The block diagram is shown below.

::

    vinp/vinn ──[bootstrap A]──┐                                  ┌──[bootstrap B]── vinp/vinn
                     ┌─────────┴─────────┐              ┌─────────┴─────────┐
     vrefp/vrefn ────┤ path A switches   │              │ path B switches   ├──── vrefp/vrefn
                     │ Cs, Cf (MIM array)│              │ Cs, Cf (MIM array)│
                     └───────┬───────────┘              └───────────┬───────┘
                             └──────────► OTA (gain-boosted ◄───────┘
                                          folded cascode, SC CMFB)
                                                 │ outp/outn
                           comparators ±Vref/4 ◄─┘ SR latches, decision latch ─► dec_hi, dec_lo
     clk ──► clock generator (phases, early phases, strobes, enable latches) ◄── enables
     ibias ──► bias                 reference ladder (thresholds, 0.8 V common mode)
                                    telcyc_ctrl (frames, enables, reconstruction) ─► code[9:0], valid

The macro is analog and takes its enables from the controller, telcyc_ctrl, which is
synthesised from SystemVerilog with the sky130_fd_sc_hd cells.

2. Pins
=======

The macro pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - analog supply, 1.62 to 1.98 V
   * - vddd, vssd
     - supply
     - clock generator and switch drivers, same range
   * - vinp, vinn
     - input
     - differential input, 0.8 V ± 0.3 V on each pin, from a source of at most 1 kΩ per pin
   * - vrefp, vrefn
     - input
     - references, 1.1 V and 0.5 V, each from a source of at most 50 Ω
   * - ibias
     - input
     - 10 uA into a diode-connected NMOS
   * - clk
     - input
     - 8 MHz, duty cycle 50 ± 1%
   * - run1, hold1, track1
     - input
     - enables of the φ1 switches, launched by the controller on the falling edge
   * - run2, track2
     - input
     - enables of the φ2 switches, launched on the rising edge
   * - dec_hi, dec_lo
     - output
     - decision of the running phase (residue above +Vref/4, below -Vref/4)

The controller pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - clk, rst_n
     - input
     - the macro's clock and an asynchronous reset, active low; release it once the supplies
       are up, and the first frame follows a start-up hold of 16 clocks
   * - start
     - input
     - read as h12 begins; marks the sample that closes at the end of h15
   * - weight_a[15:0], weight_b[15:0]
     - input
     - trim words, w = 1/G in unsigned Q0.16 (0x8000 for G = 2)
   * - dec_hi, dec_lo
     - input
     - from the macro
   * - run1, hold1, track1, run2, track2
     - output
     - to the macro
   * - code[9:0]
     - output
     - output code, offset binary, 512 at zero input
   * - raw[23:0]
     - output
     - decisions d1 to d12, d1 in raw[23:22], each as {hi, lo}
   * - valid
     - output
     - one clock high with each new code of a marked frame

3. Electrical characteristics
=============================

Every figure in this section and the next comes from the CI run of commit 53d2bed on
2026-12-22 (`.ci/run` on a clean clone, SIGNOFF PASS for the converter and for the capacitor
array), whose netlists, benches and controller are the ones shipped. The column Source says
what was simulated: the transistors (every block from its schematic, with estimated wire
loads, and the capacitor array extracted from its layout), or the real-number model with its
parameters from block runs of the same netlists at the same corner. The corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with the
passives slow at the ss corners and fast at ff_hot.

The operating conditions are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdda, vddd (V)
     - 1.62
     - 1.8
     - 1.98
   * - Junction temperature (C)
     - -40
     - 27
     - 85
   * - Clock frequency (MHz), duty 50 ± 1%
     -
     - 8
     -
   * - Conversion rate (MS/s)
     -
     - 1
     -
   * - Differential input full scale (V)
     - -0.6
     -
     - +0.6
   * - Input common mode (V)
     -
     - 0.8
     -
   * - vrefp, vrefn (V)
     -
     - 1.1, 0.5
     -
   * - Source resistance of vinp and vinn, each pin (kΩ)
     -
     -
     - 1
   * - Source resistance of vrefp and vrefn, each pin (Ω)
     -
     -
     - 50
   * - Bias current into ibias (uA)
     -
     - 10
     -

Each input pin charges about 2 pF of sampling capacitance (Cs and Cf of both paths) from the
previous conversion's plate voltages within the 250 ns of tracking, so a source of tens of kΩ,
such as a plain resistive divider, does not settle in that time and must be buffered. The
reference pins carry the ladder's 10 uA and the charge that every amplify phase switches onto
them (vrefn also takes the top plates while they sample), with 21 pF between vrefp and vrefn
on chip. The whole-macro and stage runs behind this datasheet drive each input pin through
1 kΩ and each reference pin through 50 Ω, and no bench runs a higher source resistance.

The converter's characteristics after trim are given in the table below. The worst value is
taken over the four corners, and the words at each corner come from the trim of the same
process at 1.8 V and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Typ (tt)
     - Worst
     - Limit
     - Source
   * - Resolution (bits)
     - 10
     -
     -
     -
   * - DNL (LSB)
     - 0.37
     - 0.50 (ff_hot)
     - ≤ 0.8
     - model, 19,000-conversion ramp
   * - DNL over 8 mismatch samples at tt (LSB)
     -
     - 0.42
     - ≤ 0.8
     - model
   * - Missing codes
     - 0
     - 0
     - 0
     - model
   * - INL, end point (LSB)
     - 0.34
     - 0.39 (ff_hot)
     - ≤ 1 (stretch)
     - model
   * - SNDR, 100.2 kHz at -0.5 dBFS (dB)
     - 59.8
     - 59.1 (ff_hot)
     - ≥ 54 (≥ 58 at tt)
     - model, 8192-point coherent FFT
   * - Model against transistors, eight DC inputs (LSB)
     - 1
     - 1
     - ≤ 2
     - transistors and model
   * - Code error on eight DC inputs (LSB)
     - 1
     - 1
     - ≤ 4
     - transistors
   * - Offset, untrimmed (LSB)
     - -0.04
     - -0.16 to -0.04
     - reported
     - transistors
   * - Offset under mismatch, 3 sigma (LSB)
     - -18.6 to +19.8
     -
     - reported
     - transistors, 16 samples
   * - Gain error, untrimmed (%)
     - 0.14
     - 0.14 to 0.18
     - reported
     - transistors
   * - Power with reference and bias current (mW)
     - 1.10
     - 1.33 (ff_hot)
     - ≤ 3 at tt
     - transistors
   * - Start-up from a supply ramp (us)
     - 1.88
     - 2.00 (ss_cold, ss_hot)
     - ≤ 5
     - transistors

The model's noise is an estimate from .noise, because ngspice devices are silent in a
transient. Its block runs give the sampled kT/C noise of one path as 86.2 uV rms at tt (71.1
to 99.7 uV over the corners) and the OTA's input-referred noise over the loop's bandwidth as
172 uV rms at tt (152 to 207 uV), both differential, integrated from 10 kHz. The model draws
them as Gaussian values at each sample and each amplify phase. An LSB is 1.17 mV.

The figures of the analog core are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Typ (tt)
     - Worst
     - Limit
     - Source
   * - OTA DC gain over ±0.6 V differential output (dB)
     - 92.6
     - 89.5 (ff_hot)
     - ≥ 66
     - transistors
   * - MDAC loop phase margin, amplify and hold (deg)
     - 79.4
     - 76.0 (ss_cold)
     - ≥ 60
     - extracted array
   * - Residue settling error at the sampling instant (mV)
     - 0.021
     - 0.067 (ss_hot)
     - ≤ 0.5
     - extracted array
   * - Path gain mismatch before trim, mean ± 3 sigma (%)
     - -0.066 to +0.069
     -
     - ±1
     - extracted array, 16 samples
   * - Comparator threshold error, mean ± 3 sigma (mV)
     - -25.7 to +36.5
     -
     - ±50
     - transistors, 16 samples
   * - Common-mode and gain-boost loop phase margins (deg)
     - 89.8, 56.3
     - 88.3, 54.0 (ff_hot)
     - ≥ 45
     - transistors

The hold phase sets the MDAC loop's phase margin at every corner; amplify gives 89.2 to
90.2 deg at tt. The comparator thresholds are judged at tt over 16 samples, each threshold
within ±50 mV at three sigma (+13.9 mV mean and 7.5 mV sigma at +Vref/4, -13.3 mV and 4.2 mV
at -Vref/4).

The project's rows on the bootstrapped input switches and on the comparators in the macro are
given in the table below. Every row of the specification that is built is met in this run;
the second input channel is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Typ (tt)
     - Worst
     - Limit
     - Source
   * - Largest device voltage over the supply, four switches in the macro, supply ramp,
       start-up hold and one frame (mV)
     - 4.0
     - 6.4 (ff_hot)
     - ≤ 10
     - transistors
   * - The same, switch alone from its drivers (mV)
     - 2.8
     - 4.1 (ss_cold)
     - ≤ 10
     - transistors
   * - Largest absolute device voltage in the four switches (V)
     - 1.804
     - 1.985 (ff_hot)
     -
     - transistors
   * - Decisions in the macro more than 25 mV on the wrong side of a threshold
     - 0
     - 0
     - 0
     - transistors, convert bench

4. Timing
=========

A conversion frame takes 16 half periods of the clock, h0 to h15, so the converter delivers
one code a microsecond at 8 MHz. Both paths track the input from h12 to h15 while the OTA is
reset, and the sample is taken at the rising edge that ends h15. Path A holds the sample in h0
for the first decision. The paths then take turns, one amplifying the residue with the
decision of the phase before while the other samples it, so that h1 to h11 form the residues
r1 to r11 and twelve decisions are taken. The phases of a frame are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 24 24 26

   * - Half period
     - Phase
     - Path A
     - Path B
     - Decision at its end
   * - h0
     - φ1
     - holds its sample
     - holds its sample
     - d1
   * - h1, h3 .. h11
     - φ2
     - samples the residue
     - amplifies r1, r3 .. r11
     - d2, d4 .. d12
   * - h2, h4 .. h10
     - φ1
     - amplifies r2, r4 .. r10
     - samples the residue
     - d3, d5 .. d11
   * - h12 to h15
     - both
     - tracks the input
     - tracks the input
     - none

The code is reconstructed from the decisions with the weight words w = 1/G of the two paths,

::

    D = Σ(k=1..11) dk·(Pk−1 − Pk) + d12·P11/2,    code = clamp(floor(512·(D + 1)), 0, 1023)

where P0 = 1 and Pk = Pk−1·w of the path that formed residue k (path B for odd k). The
controller carries D and the stage weights to 20 fractional bits.

After reset is released the controller holds both paths tracking, with the OTA in reset,
for a start-up count of 16 clocks (2 us at 8 MHz, the parameter STARTUP_CLOCKS of the
controller). No path samples an OTA output before the common mode has settled, and the
first rising edge after the hold begins h12 of the first frame. Tracking is one continuous
phase from h12 to h15: the bootstrapped switches and the OTA reset stay closed through the
gaps between its half periods.

The macro holds each enable in a latch that is closed during its phase, so an enable needs
half a period of set-up and hold. The controller launches the φ1 enables on the falling edge
and the φ2 enables on the rising edge. A decision is frozen at the start of the phase that
uses it and appears on dec_hi and dec_lo one gap after the clock edge. The controller samples
it on the edge that ends the phase. The code and raw word of a frame change at the falling
edge that ends h12, and valid is high for one clock from that edge.

The timing figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 30

   * - Parameter
     - Min
     - Max
     - Source
   * - Clock edge to dec_hi, dec_lo (ns)
     - 2.806 (ff_hot)
     - 5.307 (ss_hot)
     - transistors, convert bench
   * - Clock edge to dec_hi, dec_lo (ns)
     - 2.89 (ff_hot)
     - 5.40 (ss_hot)
     - transistors, clock_gen bench
   * - Non-overlap gap (ns)
     - 1.73 (ff_hot)
     - 3.32 (ss_hot)
     - transistors, clock_gen bench
   * - Amplify window at 49% duty (ns)
     - 57.2 (ss_hot)
     - 59.0 (ff_hot)
     - transistors, settling bench
   * - Stage weight recomputation after a word change (clocks)
     - 177
     - 177
     - RTL
   * - Controller setup slack, routed, slow and fast corners (ns)
     - 33.89
     -
     - OpenROAD, 5% derate
   * - Controller hold slack, routed, slow and fast corners (ns)
     - 0.181
     -
     - OpenROAD, 5% derate

The controller is routed with the stock sky130_fd_sc_hd flow with no routing violation. Its
SDC bounds the decision pins' input delay after both clock edges by 2.81 to 5.45 ns. That
window encloses the clock_gen bench's clock-to-decision delays (2.89 to 5.40 ns) and the
convert bench's latest (5.307 ns), but the convert bench's earliest, 2.806 ns at ff_hot, lies
4 ps before it. The minimum bound sets only the hold checks of the decision pins, and the
worst hold slack of the routed controller over both Liberty corners is 0.181 ns, so a
decision 4 ps earlier still leaves at least 0.176 ns.

5. Trim procedure
=================

The trim measures each path's residue gain on the die from the code-density of a slow ramp
and stores it as a weight word. It is run once, at 1.8 V and 27 C, and the words are used
unchanged at every other supply and temperature. A tester runs it as follows.

1. Power the macro at 1.8 V and 27 C with the 8 MHz clock, vrefp at 1.1 V, vrefn at 0.5 V
   and 10 uA into ibias, and wait 5 us for the common mode and the boost capacitors to settle.
2. Hold start high and apply a linear differential ramp from -0.64 V to +0.64 V around
   0.8 V over at least 19,000 conversions (19 ms at 1 MS/s). The ramp passes both ends of the
   range by 40 mV, so that a die with an offset of up to 30 LSB still gives saturated
   conversions at each end, and gives about 17 conversions a code.
3. Record raw[23:0] of every valid conversion as six hexadecimal digits a line. The order of
   the lines does not matter.
4. Compute the words with telcyc.trim.trim(record). It returns (weight_a, weight_b), or
   fails with its reason when the record holds fewer than 16 saturated conversions at either
   end or fewer than 16 conversions a code between them, when a line is not a raw word, or
   when a gain lies outside 1.96 to 2.04. A die whose trim fails is rejected.
5. Store the two words and drive them onto weight_a and weight_b. The controller recomputes
   its stage weights in 177 clocks after a word changes, and flags the frames that overlap
   the change as not valid.

The solver reconstructs the ramp with candidate words, sorts the results and takes the words
for which the sorted values, less a cubic in rank, are smoothest. Wrong words open gaps and
overlaps at the decision boundaries, which the cubic can't absorb, while a bow of the ramp of
up to 10 LSB moves the words by less than 0.003%. The input must be spread evenly over the
range, as a ramp linear in time spreads it; random inputs wander too much in density.

The trim was checked at tt against the transistors. The trim bench runs the residue runs of
both paths at two DC inputs and the model's production trim, once on the drawn array and
once on a copy whose sampling capacitors are edited by +1% in path A and -0.6% in path B. The
results are given in the table below (CI run of 53d2bed, extracted array).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Array
     - Residue gain A
     - Trim gain A
     - Residue gain B
     - Trim gain B
   * - as drawn
     - 2.000189
     - 1.999695
     - 2.000095
     - 1.999756
   * - Cs edited
     - 2.009928
     - 2.009690
     - 1.994259
     - 1.993794

The largest difference is 0.025% against the limit of 0.05%, and the words move with the
edit within 0.0012% of what it predicts. On synthetic converters with 0.5% of path gain error
the solver finds each gain within 0.0064% (pytest cases).

6. Curves
=========

The DNL and INL of the trimmed model at ff_hot, the corner with the largest DNL, are shown
below (CI run of 53d2bed, 19,000-conversion ramp from -0.64 to +0.64 V with the model's
noise). The DNL is quantized by the ramp's 17 conversions a code.

.. image:: plots/model_linearity.png

The spectrum of the same model at ff_hot, the corner with the lowest SNDR, is shown below
(100.2 kHz at -0.5 dBFS, 8192 conversions, no window, SNDR 59.1 dB). The floor is the model's
noise, estimated from .noise, and quantization.

.. image:: plots/model_spectrum.png

Both plots are drawn by doc/plots/model_plots.py from the model bench's run folder
(`make plots MODEL_RUN=... MODEL_LABEL=...`).

7. Layout
=========

The capacitor array holds the sampling and feedback capacitors of both paths, sixteen MIM
units of 11.03 x 11.03 um (0.25 pF) in a common-centroid placement inside a ring of dummies,
with the summing nodes on met4 and met5 straps of equal length. It is drawn by
layout/cap_array.py, is clean in Magic's and KLayout's DRC, matches its schematic in netgen,
and is extracted with its wiring capacitance into every converter bench. Its path ratio
mismatch lies within -0.059% to +0.057% at three sigma (cap_array configuration, same CI run).
The plot below is drawn by layout/cap_array_plot.py.

.. image:: plots/cap_array.png
