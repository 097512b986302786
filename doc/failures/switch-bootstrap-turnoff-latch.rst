Bootstrap switch: gate stuck half-way at turn-off
=================================================

The control node of xtop is pulled up to the top plate by xkp, which is gated
by the boosted gate. When the gate discharge device xgn was then cut from 1 um
to 0.42 um to lower its charge injection, the switch no longer turned off: xgn
could not pull the gate below the point where xkp turns on, so xtop stayed on
and the gate settled near 1 V with a static path from the top plate to ground.
The main switch then passed the input during the hold time. xgn is back at 1
um, and the injection is taken back by the dummy xdm instead. Turn-off depends
on xgn winning this ratio against xtop, so xgn must not be made narrower than
1 um without a transient check at every corner.

In the rework the gate discharges into the bottom plate through xgc (2 um) and
xgn (3 um) against a 0.5 um xtop, about ten times the current at ss_cold, and
the hold droop stays under 0.01 mV at every corner in the bootstrap testbench.
