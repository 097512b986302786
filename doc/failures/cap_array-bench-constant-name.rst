Capacitor array ratios read from one run
========================================

The first version of the charge-transfer bench printed 521.655 fF for all
eight capacitances of the extracted array, a ratio of exactly 2 on each path
and side, and a path mismatch of 0 in all 16 samples at tt, so signoff refused
to judge the row. The bench stored each AC run's capacitance in a vector named
c and read it back through the run's plot name, and every read returned the
last run's value (cf_bn). The name c is also the speed of light in ngspice's
constant plot. With the vector renamed to cap, the eight capacitances differ
from sample to sample and the 3-sigma path mismatch is -0.056 % to +0.054 % at
tt (extracted layout, 16 samples).
