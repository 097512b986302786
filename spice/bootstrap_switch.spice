* ==============================================================================
* bootstrap_switch.spice: input switch with constant gate drive
* ==============================================================================

.subckt bootstrap_switch vin vout on onb vdda vssa

* ------------------------------------------------------------------------------
* Main switch
* ------------------------------------------------------------------------------

* about 1.45 V of drive at ss_cold, better than the 1.7 kohm um of a plain
* gate at 0.5 V (delay_ss_cold), so under 0.3 kohm over the input range
xsw   vin   gate  vout  vssa  sky130_fd_pr__nfet_01v8_lvt w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Boost capacitor and its charge path
* ------------------------------------------------------------------------------

* 0.25 pF against about 25 fF on the gate leaves about 90% of VDD as drive
xcb   top   bot   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* bottom plate to the input, boosted like the main switch, a third of its width
xin   vin   gate  bot   vssa  sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
* bottom plate to ground while off, discharged well inside the 750 ns
xbot  bot   onb   vssa  vssa  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
* dummy for xbot, see xdm
xdb   bot   on    bot   vssa  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
* Top plate to vdda while off. Its gate is the boosted gate, so it is off while
* tracking. 4 um holds the top plate while the gate charges at turn-on.
xchg  vdda  gate  top   top   sky130_fd_pr__pfet_01v8     w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Gate drive
* ------------------------------------------------------------------------------

* top plate to the gate, 1.5 um so that the gate rises no faster than xchg feeds
xtop  gate  ctl   top   top   sky130_fd_pr__pfet_01v8     w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58

* The cascode keeps the discharge device below VDD while the gate is at vin + VDD.
* xgn must win against xtop at turn-off, so 1 um is its least width.
xgc   gate  vdda  mid   vssa  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xgn   mid   onb   vssa  vssa  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* The dummy on the opposite phase takes back the charge that xgn dumps on the
* gate as it turns off. Without it the gate dips about 10 mV below ground at
* ff_hot, which puts more than 1.98 V across xchg and xgc.
xdm   mid   on    mid   vssa  sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58

* ctl starts the turn-on through the grounded bottom plate, then follows it.
* It is pulled up to the top plate, not to vdda, so that xtop is off whenever
* the gate is low.
xkn   ctl   on    bot   vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xkg   ctl   gate  bot   vssa  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xkp   ctl   gate  top   top   sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
* dummy for xkn
xdp   ctl   onb   ctl   top   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwgate gate vssa 3f
cwtop  top  vssa 3f
* includes the MIM bottom plate (met3) over the substrate
cwbot  bot  vssa 6f
cwout  vout vssa 2f

.ends bootstrap_switch
