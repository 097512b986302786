Model runs slow in Icarus
=========================

One model bench run at tt (bench/model.py through signoff sim, schematic blocks) took
2.28 CPU minutes, and its three Icarus records cost most of it. With that run's
parameter file, a ramp of 19,000 conversions took 31 to 48 s of CPU and a sine of
8,192 took 11 to 18 s, about 2 ms a conversion of 16 clock edges. Counted under
callgrind, the testbench, the controller and the model executed 6.26 million
instructions a conversion, and the testbench and the controller alone 0.99 million.

The vvp on this machine pays a dynamic_cast with string compares on nearly every
variable access, so the model's cost follows its accesses and calls, not its
arithmetic. Counted under callgrind over 100,000 passes of a loop, each access or
call costs about the following number of instructions.

====================================================  ============
Operation                                              Instructions
====================================================  ============
read of a real array word at a constant index                   140
read of a real variable                                         750
read of a real array word at a variable index                 1,350
read or write of an int or logic variable                620 to 850
call of a function or task                                    2,800
system function ($ln, $sqrt, $cos)                            3,000
$random with a seed                                           6,700
====================================================  ============

The model recomputed on every edge what stays fixed over a run (the capacitor sums,
the settling factors, the noise gains, the reference levels and thresholds), indexed
every path array with a variable, called small functions for clipping, settling and
comparing, and searched the gain curve in a loop of int operations on every pass of
every charge transfer.

The model now fixes those values at set-up and rescales the references only when
vref changes. Each path's charge transfer sits in a generate block with its index as
a constant, the last gain-curve segment is kept and tried first, a new one is found
in six halvings over a table padded to 64 points, and one task settles and clips the
output. Every operation of the arithmetic keeps its order, so the records do not
change. The trim ramp, linearity ramp and sine of the model bench came out identical
bit for bit at tt and with the ss_cold parameter files of an earlier sign-off run
(schematic), as did ramps, sines and DC lists on every case in tests/cases and a run
with vref stepped twice. The model now takes 3.52 million instructions a conversion,
the ramp 15 to 22 s and the sine 7 to 11 s, and the model bench at tt took 1.49 CPU
minutes with the same figures.

Of what is left, the noise draws cost about 0.8 million instructions a conversion,
most of it in system calls, and the controller's stage-weight selection (its always
block with a loop over the cycles) 0.29 million, which an equivalent case statement
removes with the same codes.
