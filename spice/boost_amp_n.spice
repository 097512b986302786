* ==============================================================================
* boost_amp_n.spice: gain-boost amplifier for the NMOS cascodes
* ==============================================================================

* The output falls when sense rises above ref. The sense input sits near 0.25 V,
* so the pair is PMOS-LVT and folds into NMOS cascodes to reach the 0.9..1.1 V
* cascode gate.

.subckt boost_amp_n sense ref out vbp vbn vbnc vdda vssa

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* tail: 6.7 uA, vbp density (gmid_pfet_01v8_tt)
xtail    ptail vbp vdda vdda          sky130_fd_pr__pfet_01v8       w=8      l=0.5   nf=2   ad=1.74    as=1.74    pd=12.87   ps=12.87
* pair: 3.3 uA each, gm/ID 16, L 0.5 (gmid_pfet_01v8_lvt_tt)
xinsense fold_s sense ptail ptail     sky130_fd_pr__pfet_01v8_lvt   w=20     l=0.5   nf=4   ad=3.625   as=3.625   pd=26.45   ps=26.45
xinref   fold_r ref ptail ptail       sky130_fd_pr__pfet_01v8_lvt   w=20     l=0.5   nf=4   ad=3.625   as=3.625   pd=26.45   ps=26.45

* ------------------------------------------------------------------------------
* Folded cascode and mirror load
* ------------------------------------------------------------------------------

* sinks: 6.7 uA, vbn density, gm/ID 16 (gmid_nfet_01v8_tt)
xsinks   fold_s vbn vssa vssa         sky130_fd_pr__nfet_01v8       w=3.3    l=0.5   nf=1   ad=0.957   as=0.957   pd=7.18    ps=7.18
xsinkr   fold_r vbn vssa vssa         sky130_fd_pr__nfet_01v8       w=3.3    l=0.5   nf=1   ad=0.957   as=0.957   pd=7.18    ps=7.18
* cascodes: 3.3 uA, vbnc diode density, so the fold nodes sit at vnref (gmid_nfet_01v8_tt)
xcass    out vbnc fold_s vssa         sky130_fd_pr__nfet_01v8       w=2      l=0.5   nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58
xcasr    mirror vbnc fold_r vssa      sky130_fd_pr__nfet_01v8       w=2      l=0.5   nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58
* mirror: 3.3 uA, gm/ID 12, L 1 for gm/gds 55 (gmid_pfet_01v8_lvt_tt)
xloads   out mirror vdda vdda         sky130_fd_pr__pfet_01v8_lvt   w=8      l=1     nf=2   ad=1.74    as=1.74    pd=12.87   ps=12.87
xloadr   mirror mirror vdda vdda      sky130_fd_pr__pfet_01v8_lvt   w=8      l=1     nf=2   ad=1.74    as=1.74    pd=12.87   ps=12.87

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cw_ptail   ptail   vssa  2f
cw_mirror  mirror  vssa  2f
cw_out     out     vssa  5f

.ends boost_amp_n
