Bootstrap switch: clock driver overshoot
========================================

Once the bootstrap testbench drove trk and trkb through clock_gen_buf2 and
clock_gen_buf3, loaded with the join switches of both paths and the clock
wires as in the macro, the line outputs overshot their rails for about 50 ps
at each edge. The testbench prints the largest excursion as
clock_overshoot_mv: 55 mV at tt, 72 mV at ss_cold, 53 mV at ss_hot and 39 mV
at ff_hot (schematic, reltol 1e-4). A run of the drivers alone with a 1 ps
step gave 56 mV at tt and 79 mV at ss_cold. It is feedthrough in the final
stage, whose input edge couples through the gate-drain capacitance of the
4 x (7.5 + 3) um output devices while the device that holds the rail is still
turning off. A switch version that took onb straight onto xgn, whose source is
the grounded bottom plate at that edge, exceeded the supply at xgn by 41 mV at
tt and 66 mV at ss_cold. Slowing the predriver of a private
copy of the drivers to a sixth of its width cut the overshoot to 17 mV at tt
with 0.11 to 0.14 ns edges, still over the 10 mV allowed.

The switch now takes on and onb through poly resistors (xron, xroff, xrh), and
no transistor touches either pin. Behind the resistors the excursion is at
most 13 mV, and it comes while the other terminals of the gated devices are
away from the opposite rail. The drivers themselves are unchanged, so any
other block whose devices sit on trk or trkb sees the full overshoot.
