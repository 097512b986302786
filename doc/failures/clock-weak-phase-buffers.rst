Gap, amplify window and edges missed with weak phase buffers
============================================================

The first cut drove p1i and p2i, and the p1/p2 line drivers, from minimum
inverters behind the delay lines, and the delay elements were all at L 1 um.
At tt the gap was 3.0 to 3.3 ns, the amplify window 56.9 ns against the 56 ns
budget, and p1 had a 0.35 ns fall time because its driver saw a slow input
from a heavily loaded node. The delay elements were shortened to L 0.7 um
(early lead) and 0.85 um (gap), the late phases got 4/8 um buffers with
3/6 um complements, and the p1/p2 drivers now start from the lightly loaded
complements through a three-stage driver. The gap is now 2.2 ns and the
window 58.5 ns at tt.
