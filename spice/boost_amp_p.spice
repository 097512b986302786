* ==============================================================================
* boost_amp_p.spice: gain-boost amplifier for the PMOS cascodes
* ==============================================================================

* The output falls when sense rises above ref. The sense input sits about
* 0.25 V below vdda, so the pair is NMOS and folds into PMOS-LVT cascodes.

.subckt boost_amp_p sense ref out vbp vbn vbpc vdda vssa

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* tail: 6.7 uA, vbn density (gmid_nfet_01v8_tt)
xtail    ntail vbn vssa vssa          sky130_fd_pr__nfet_01v8       w=3.3    l=0.5   nf=1   ad=0.957   as=0.957   pd=7.18    ps=7.18
* pair: 3.3 uA each, gm/ID 20, L 0.5 (gmid_nfet_01v8_tt)
xinsense fold_s sense ntail vssa      sky130_fd_pr__nfet_01v8       w=10     l=0.5   nf=2   ad=2.175   as=2.175   pd=15.87   ps=15.87
xinref   fold_r ref ntail vssa        sky130_fd_pr__nfet_01v8       w=10     l=0.5   nf=2   ad=2.175   as=2.175   pd=15.87   ps=15.87

* ------------------------------------------------------------------------------
* Folded cascode and mirror load
* ------------------------------------------------------------------------------

* sources: 6.7 uA, vbp density (gmid_pfet_01v8_tt)
xtops    fold_s vbp vdda vdda         sky130_fd_pr__pfet_01v8       w=8      l=0.5   nf=2   ad=1.74    as=1.74    pd=12.87   ps=12.87
xtopr    fold_r vbp vdda vdda         sky130_fd_pr__pfet_01v8       w=8      l=0.5   nf=2   ad=1.74    as=1.74    pd=12.87   ps=12.87
* cascodes: 3.3 uA, vbpc diode density, so the fold nodes sit at vpref (gmid_pfet_01v8_lvt_tt)
xcass    out vbpc fold_s vdda         sky130_fd_pr__pfet_01v8_lvt   w=3.3    l=0.35  nf=1   ad=0.957   as=0.957   pd=7.18    ps=7.18
xcasr    mirror vbpc fold_r vdda      sky130_fd_pr__pfet_01v8_lvt   w=3.3    l=0.35  nf=1   ad=0.957   as=0.957   pd=7.18    ps=7.18
* mirror: 3.3 uA, gm/ID 16, L 1 (gmid_nfet_01v8_tt)
xloads   out mirror vssa vssa         sky130_fd_pr__nfet_01v8       w=4      l=1     nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58
xloadr   mirror mirror vssa vssa      sky130_fd_pr__nfet_01v8       w=4      l=1     nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cw_ntail   ntail   vssa  2f
cw_mirror  mirror  vssa  2f
cw_out     out     vssa  5f

.ends boost_amp_p
