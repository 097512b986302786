Bootstrap switch: slow opening with the gate discharged into the bottom plate
=============================================================================

A version of the rework discharged the gate into the bottom plate and fed the
bottom-plate hold (xbot) from the filtered onb node through a second resistor.
It met the 10 mV excess at every corner, but with a 1.1 V input the gate fell
below the input 3.6 ns after trk at tt and 5.1 ns at ss_cold (bootstrap
testbench, schematic), against a gap of 1.5 ns or more before the next phase. xgn is
driven by onb minus the bottom plate, 0.5 V at ss_cold with the plate at a
1.1 V input, so the gate could not come down until the bottom plate did, and
the hold's resistor also loaded the filtered onb node. xbf now pulls the
bottom plate down from the filtered onb, and the hold has its own resistor
from the pin, which brings the opening to 0.83 to 1.43 ns.

A PMOS that pulled the filtered onb up from vdda as soon as ``on`` fell
opened the switch in 0.3 to 0.65 ns, but its gate-drain coupling took the
filtered node 15 mV below ground at ff_hot, and at ss_cold the faster
turn-off put the gate 110 mV more than the supply above the bottom plate
(xkg). It was dropped.
