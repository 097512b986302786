Bootstrap switch: clock-edge coupling above the 1.98 V limit
============================================================

At ff_hot the supply is at the 1.98 V device limit, so any node that swings
rail to rail can't overshoot at all. The first cut read 2.07 V. The on edge
coupled the xtop control node above ``vdda`` through xkn and xkp, and xgn
injected its channel charge into the gate as it turned off, taking the gate
about 10 mV below ground. The control node is now pulled up to the top plate
instead of ``vdda``, and dummies on the opposite phase (xdm on the gate
discharge node, xdb on the bottom plate, xdp on the control node) take back
the injected charge. The largest device voltage is now 1.9801 V at ff_hot,
from the bottom plate's first 10 ps at the on edge.

The dummies were dropped in the rework described in "Bootstrap switch: boost
added to the supply across a device", where the clock pins reach the switch
only through resistors.
