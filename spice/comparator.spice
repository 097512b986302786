* ==============================================================================
* comparator.spice: dynamic latch comparator with threshold inputs
* ==============================================================================

.subckt comparator inp inn refp refn strobe q vdda vssa

* ------------------------------------------------------------------------------
* Gate isolation
* ------------------------------------------------------------------------------

* Every gate of the four input devices sits behind the same 10 kohm and
* 0.2 pF, whether it comes from the OTA output or from the ladder. A strobe
* then pulls the same charge from all four, so the comparator's own kick moves
* both pairs alike, and the kicks that reach the OTA output after the strobe
* (the late-phase switches, the other comparator) come through a 2.8 ns time
* constant.
* 19.6 um of the 0.69 um poly is 10 kohm, at the ladder's 507 ohm an um
xrip  inp   gp    vssa  sky130_fd_pr__res_high_po_0p69 l=19.6
xrin  inn   gn    vssa  sky130_fd_pr__res_high_po_0p69 l=19.6
xrrp  refp  grp   vssa  sky130_fd_pr__res_high_po_0p69 l=19.6
xrrn  refn  grn   vssa  sky130_fd_pr__res_high_po_0p69 l=19.6
* 10 x 10 um, so that a strobe's kick moves the gates by a few mV only
xcip  gp    vssa  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin  gn    vssa  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcrp  grp   vssa  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcrn  grn   vssa  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------

* The signal pair and the threshold pair share the tail, so the left branch
* wins when (inp - inn) > (refp - refn) at equal common modes. A signal common
* mode below the ladder's moves both thresholds outward, by 1.2 mV a mV at
* ss_cold with 8/0.5 um inputs on a 4 um tail. L 1 lowers VT by 40 mV there
* (gmid_nfet_01v8_lvt_ss_cold), and twice the tail width raises the overdrive,
* which brings it to 0.7 mV a mV. W*L 8 um2 gives 1.9 mV sigma each.
xinp  dl    gp    tail  vssa  sky130_fd_pr__nfet_01v8_lvt w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xrfn  dl    grn   tail  vssa  sky130_fd_pr__nfet_01v8_lvt w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xinn  dr    gn    tail  vssa  sky130_fd_pr__nfet_01v8_lvt w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xrfp  dr    grp   tail  vssa  sky130_fd_pr__nfet_01v8_lvt w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* switched tail, twice the input width for the overdrive above
xtail tail  strobe vssa vssa  sky130_fd_pr__nfet_01v8     w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Regenerative latch
* ------------------------------------------------------------------------------

* L 0.3 halves the latch's share of the offset; regeneration still well inside
* the gap (FO4 83 ps at ss_cold, delay_ss_cold)
xnl   xl    xr    dl    vssa  sky130_fd_pr__nfet_01v8     w=2   l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58
xnr   xr    xl    dr    vssa  sky130_fd_pr__nfet_01v8     w=2   l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpl   xl    xr    vdda  vdda  sky130_fd_pr__pfet_01v8     w=2   l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpr   xr    xl    vdda  vdda  sky130_fd_pr__pfet_01v8     w=2   l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58

* reset to vdda while strobe is low
xrxl  xl    strobe vdda vdda  sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrxr  xr    strobe vdda vdda  sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrdl  dl    strobe vdda vdda  sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrdr  dr    strobe vdda vdda  sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* xl low sets q and xr low clears it. The strobe input of the clearing gate
* holds q at 0 while the comparator is in reset, so q reads 0 from the rising
* strobe until the latch resolves. xl and xr drive the bottom devices and the
* spare input of the set gate is tied high, to give both nodes the same load.
xs1   sq    xl    vdda  vdda  sky130_fd_pr__pfet_01v8     w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xs2   sq    sqb   vdda  vdda  sky130_fd_pr__pfet_01v8     w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xs3   sq    vdda  vdda  vdda  sky130_fd_pr__pfet_01v8     w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xs4   sq    vdda  s1    vssa  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xs5   s1    sqb   s2    vssa  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xs6   s2    xl    vssa  vssa  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

xr1   sqb   xr    vdda  vdda  sky130_fd_pr__pfet_01v8     w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xr2   sqb   sq    vdda  vdda  sky130_fd_pr__pfet_01v8     w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xr3   sqb   strobe vdda vdda  sky130_fd_pr__pfet_01v8     w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78
xr4   sqb   strobe r1   vssa  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xr5   r1    sq    r2    vssa  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xr6   r2    xr    vssa  vssa  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

xqp   q     sqb   vdda  vdda  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xqn   q     sqb   vssa  vssa  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwdl  dl    vssa  1f
cwdr  dr    vssa  1f
cwxl  xl    vssa  1f
cwxr  xr    vssa  1f
cwtl  tail  vssa  1f
cwq   q     vssa  5f

.ends comparator
