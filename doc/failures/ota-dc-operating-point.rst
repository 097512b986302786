ota_dc operating point stalled with the target at full scale
============================================================

After the sinks and the boost amplifiers were resized, the operating point of
the ota_dc testbench, taken with the servo target at -0.6 V, stayed in gmin
stepping for minutes and never reached the transient. With the target at zero
the circuit is symmetric and the operating point converges in two seconds.
The target now starts at zero and ramps to -0.6 V before the first step, while
the CMFB phases are still running.
