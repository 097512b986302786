Comparators decide late at the slow corners in the macro
========================================================

The residue runs of the path gain and settling benches at ss_hot read every
residue from 0.159 V to 0.174 V as inside the +Vref/4 threshold, and residues
down to -0.168 V as inside the -Vref/4 one, while the comparator bench puts
both thresholds 6 mV outside 150 mV at that corner. A macro run of one
conversion at 0.1739 V at ss_hot, with the clock generator's phases saved,
shows why. The strobe rises 1.4 ns after the clock edge and the late phase
falls 0.3 ns later, so the amplifying path's summing-node and output switches
open while the latch is still regenerating. Their charge pulls the output
common mode from 0.79 V to 0.68 V, the signal pair of the four-input latch
loses overdrive against the threshold pair, and with 18 mV of overdrive the
latch has not resolved when the decision latch closes, which gives d = 0.

The redundancy of the 1.5-bit stage absorbs the effect, and every conversion
of the convert and path gain benches is within one LSB at every corner. The
macro's effective thresholds at ss_hot are nevertheless about 25 to 40 mV
outside 150 mV, against the design budget of 50 mV with offsets at three
sigma, which the comparator bench does not see because its inputs carry no
switch kick. Not fixed yet: the strobe must lead the late phase by the latch's
resolution time at ss_cold and ss_hot, or the kick must be reduced. The item
stands on the pending list.

The settling bench of the CI run of commit 4c080fa shows the same at ss_cold:
the residue r4 = -0.185 V of its frame was left undecided, so the adjacent pair
of phases that it measures steps path B by 0.196 V there, against about
0.41 V at the other three corners.
