* ==============================================================================
* bootstrap_switch.spice: input switch with constant gate drive
* ==============================================================================

.subckt bootstrap_switch vin vout on onb vdda vssa

* ------------------------------------------------------------------------------
* Main switch
* ------------------------------------------------------------------------------

* about 1.45 V of drive at ss_cold, better than the 1.7 kohm um of a plain
* gate at 0.5 V (delay_ss_cold), so under 0.3 kohm over the input range
xsw   vin   gate  vout  vssa  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Boost capacitor
* ------------------------------------------------------------------------------

* 0.25 pF against about 25 fF on the gate leaves about 90% of VDD as drive
xcb   top   bot   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* bottom plate to the input, boosted like the main switch, a third of its width
xin   vin   gate  bot   vssa  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* top plate to vdda while off, 4 um so that it holds while ctl discharges
* into the bottom plate at turn-on
xchg  vdda  gate  top   top   sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Bottom plate
* ------------------------------------------------------------------------------

* Every boosted node stays between the bottom plate and the top plate, so no
* device sees more than the capacitor's voltage as long as the bottom plate
* never goes below vssa. xbot holds it at ground until the gate is up, about
* 3 ns after onb falls; 8 um keeps it within 3 mV while the gate draws its
* charge through the capacitor.
xbot  bot   hold  vssa  vssa  sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
* pulls the plate down at turn-off, which gives xgn its drive at a 1.1 V input
xbf   bot   offf  vssa  vssa  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Gate drive
* ------------------------------------------------------------------------------

* 0.5 um supplies about 40 uA at ss_cold (gmid_pfet_01v8_ss_cold), so the
* gate rises over about 1 ns and the held bottom plate barely moves
xtop  gate  ctl   top   top   sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ctl at the top plate while the gate is low, at the bottom plate while tracking
xkp   ctl   gate  top   top   sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xkg   ctl   gate  bot   vssa  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* The cascode keeps xkn off ctl, which reaches the top plate before the
* bottom plate is down at turn-off. It is at the least width because the
* channel charge it draws as it turns on lifts ctl. With xkn it sinks about
* 70 uA at ss_cold against the 40 uA of xkp (gm/ID tables), so ctl falls.
xkc   ctl   vdda  knee  vssa  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xkn   knee  onf   bot   vssa  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* About 10 fF on knee, which is otherwise under 2 fF and floats while off.
* It divides down the onf and ctl edges, and it keeps the node in the time
* step control of the whole-macro runs, which at reltol 5e-4 left the bare
* node anywhere up to 2.2 V.
xck   knee  vssa  sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* The gate is discharged into the bottom plate, never into vssa, so xgc sees
* at most the capacitor's voltage. 2 and 3 um sink about ten times what xtop
* supplies at ss_cold, so the discharge wins at turn-off.
xgc   gate  vdda  mid   vssa  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xgn   mid   offf  bot   vssa  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* ------------------------------------------------------------------------------
* Clock entry
* ------------------------------------------------------------------------------

* The clock_gen drivers overshoot their rails by up to 80 mV for about 50 ps
* at each edge, so only these resistors touch on and onb. Behind them the
* overshoot is under 15 mV, and it comes while the other terminals of each
* gated device are away from the opposite rail.
xron  on    onf   vssa  sky130_fd_pr__res_high_po_0p35 l=70
* 65 kohm, about 0.6 ns with xgn and xbf
xroff onb   offf  vssa  sky130_fd_pr__res_high_po_0p35 l=60
* 270 kohm with the 12 fF of xbot holds the bottom plate for about 3 ns
xrh   onb   hold  vssa  sky130_fd_pr__res_high_po_0p35 l=250

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwgate gate vssa 3f
cwtop  top  vssa 3f
* includes the MIM bottom plate (met3) over the substrate
cwbot  bot  vssa 6f
cwout  vout vssa 2f

.ends bootstrap_switch
