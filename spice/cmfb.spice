* ==============================================================================
* cmfb.spice: dual-phase switched-capacitor common-mode feedback
* ==============================================================================

* Set a senses in p1 and is refreshed in p2, set b the reverse, so the load and
* the feedback factor are the same in both phases. In steady state
* ctl = vcm(out) - vcmo + vbp.

.subckt cmfb outp outn ctl p1 p1b p2 p2b vcmo vbp vdda vssa

* ------------------------------------------------------------------------------
* Sensing capacitors
* ------------------------------------------------------------------------------

* Cc 76 fF a side; ctl also carries 0.7 pF of source gates, so the CM loop gain is about 0.2 gm/C
xccp     ctl outp                     sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn     ctl outn                     sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ------------------------------------------------------------------------------
* Switched capacitors
* ------------------------------------------------------------------------------

* Cs 34 fF, half of Cc, so ctl recovers in a few phases
xcsap    top_ap bot_ap                sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcsan    top_an bot_an                sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcsbp    top_bp bot_bp                sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcsbn    top_bn bot_bn                sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------

* Top plates stay within 0.35..1.0 V (vbp over the corners), so a lone NMOS-LVT does.
* Bottom plates see 0.5..1.1 V and take a LVT transmission gate (delay_ss_cold).
* Each switch only refreshes 34 fF within a 60 ns phase, so all are minimum size.

* set a, sensing in p1
xtaps    top_ap p1 ctl vssa           sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbapsn   bot_ap p1 outp vssa          sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbapsp   bot_ap p1b outp vdda         sky130_fd_pr__pfet_01v8_lvt   w=0.84   l=0.35  nf=1   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xtans    top_an p1 ctl vssa           sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbansn   bot_an p1 outn vssa          sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbansp   bot_an p1b outn vdda         sky130_fd_pr__pfet_01v8_lvt   w=0.84   l=0.35  nf=1   ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* set a, refresh in p2
xtapr    top_ap p2 vbp vssa           sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbaprn   bot_ap p2 vcmo vssa          sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbaprp   bot_ap p2b vcmo vdda         sky130_fd_pr__pfet_01v8_lvt   w=0.84   l=0.35  nf=1   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xtanr    top_an p2 vbp vssa           sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbanrn   bot_an p2 vcmo vssa          sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbanrp   bot_an p2b vcmo vdda         sky130_fd_pr__pfet_01v8_lvt   w=0.84   l=0.35  nf=1   ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* set b, sensing in p2
xtbps    top_bp p2 ctl vssa           sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbbpsn   bot_bp p2 outp vssa          sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbbpsp   bot_bp p2b outp vdda         sky130_fd_pr__pfet_01v8_lvt   w=0.84   l=0.35  nf=1   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xtbns    top_bn p2 ctl vssa           sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbbnsn   bot_bn p2 outn vssa          sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbbnsp   bot_bn p2b outn vdda         sky130_fd_pr__pfet_01v8_lvt   w=0.84   l=0.35  nf=1   ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* set b, refresh in p1
xtbpr    top_bp p1 vbp vssa           sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbbprn   bot_bp p1 vcmo vssa          sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbbprp   bot_bp p1b vcmo vdda         sky130_fd_pr__pfet_01v8_lvt   w=0.84   l=0.35  nf=1   ad=0.2436  as=0.2436  pd=2.26    ps=2.26
xtbnr    top_bn p1 vbp vssa           sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbbnrn   bot_bn p1 vcmo vssa          sky130_fd_pr__nfet_01v8_lvt   w=0.42   l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
xbbnrp   bot_bn p1b vcmo vdda         sky130_fd_pr__pfet_01v8_lvt   w=0.84   l=0.35  nf=1   ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cw_ctl     ctl     vssa  10f

.ends cmfb
