Comparator threshold 9 mV high from an unbalanced SR latch
==========================================================

In the first cut the SR latch was two NAND gates with xl and xr on the top
device of each stack. In the clearing gate the device below xr is held off
by q during reset, so its source floated and xr saw less gate capacitance
than xl. xr then fell faster, and a slow ramp put the +Vref/4 threshold at
159.3 mV at tt instead of 150 mV. xl and xr now drive the bottom device of
each stack, with the spare input of the set gate tied high, and the same ramp
gave 150.2 mV at tt and 150.6 mV at ff_hot.
