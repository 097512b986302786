Residues remembered the other path's decision
=============================================

In the first whole-macro conversions at tt the residues of path A missed the
ideal G = 2 relation by up to 10 mV, with a sign that followed the decision
path B had used one phase earlier, so no linear path gain could fit them
(4.96 mV rms). Two charges carried over between the paths. The sampling path's
bottom-plate switches opened on the same late phase as the amplifying path's
summing-node switch, so for a few hundred picoseconds the OTA ran open loop and
drifted while the sampled bottom plates still followed it, with their top plates
already floating. Then the summing nodes, with about 0.3 pF of OTA input
capacitance, floated through the gap and handed the next path a charge set by
the last phase.

The sampling path's bottom plates now open on a mid phase, between the early
top-plate phase and the late phase, and the OTA inputs are held at vrefn from
the late fall to the next early rise by their own reset line (rsti) in
clock_gen. The path A errors fell to about 1 mV, proportional to the decision
itself, which the path gain fit takes up as a reference term.
