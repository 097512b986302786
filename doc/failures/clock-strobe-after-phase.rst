Comparators read a disturbed output when strobed at the gap
===========================================================

The first whole-macro run at tt read residues of -0.20 to -0.28 V as inside the
thresholds after every rising clock edge, while the same residues after a
falling edge were read right. The strobe rose when the late phase fell, about
1.5 ns after the clock edge. By then the opening output and feedback switches
had kicked the OTA output common mode down by 0.14 V after the phi2 phases,
and the four-input latch, whose threshold scales with the common-mode
overdrive of its signal pair, moved its -Vref/4 threshold to about -0.3 V. The
redundancy absorbed the misreads, so the codes were still within 2 LSB.

The strobe now rises with the early-phase fall, while the amplifying path still
closes the loop, and still falls about 1 ns after the next phase begins so that
the decision latches close on a held decision.
