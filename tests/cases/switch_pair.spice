* ==============================================================================
* switch_pair.spice: netlist reading case
* ==============================================================================

.subckt other a b
xn a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other

.subckt switch_pair in out
+ on vdd vss
* a comment between devices
xn    in  on  out vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp    out onb
+     in  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
xinv  on  onb vdd vss  inverter
xc    in  vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends switch_pair
