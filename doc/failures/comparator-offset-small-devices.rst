Comparator offset too close to its budget with minimum latch devices
====================================================================

With 4/0.5 um input devices and a 1/0.15 um cross-coupled latch, ten mismatch
samples at tt gave a threshold sigma of 12.6 mV, so the 3-sigma error of
38 mV left little room under the 50 mV budget. The latch devices carried more
of the offset than the Pelgrom estimate of the inputs alone suggested. The
inputs were doubled to 8/0.5 um and the latch devices were set to 2/0.3 um,
and the same ten samples now give 7.8 mV. The larger input capacitance was
offset by a 4 um tail, and the decision still takes 1.2 ns at ss_cold.
