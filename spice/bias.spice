* ==============================================================================
* bias.spice: OTA bias from the 10 uA reference
* ==============================================================================

.subckt bias ibias vbn vbp vbnc vbpc vnref vpref spare vdda vssa

* ------------------------------------------------------------------------------
* Input diode and NMOS mirrors
* ------------------------------------------------------------------------------

* input: 10 uA, gm/ID 14, L 1 (gmid_nfet_01v8_tt)
xin      ibias ibias vssa vssa        sky130_fd_pr__nfet_01v8       w=5      l=1     nf=1   ad=1.45    as=1.45    pd=10.58   ps=10.58
* 5 uA each into the vbp diode and the vbpc branch
xmbp     vbp ibias vssa vssa          sky130_fd_pr__nfet_01v8       w=2.5    l=1     nf=1   ad=0.725   as=0.725   pd=5.58    ps=5.58
xmpc     vbpc ibias vssa vssa         sky130_fd_pr__nfet_01v8       w=2.5    l=1     nf=1   ad=0.725   as=0.725   pd=5.58    ps=5.58
* spare: 10 uA for a second channel
xspare   spare ibias vssa vssa        sky130_fd_pr__nfet_01v8       w=5      l=1     nf=1   ad=1.45    as=1.45    pd=10.58   ps=10.58

* ------------------------------------------------------------------------------
* Current source gates
* ------------------------------------------------------------------------------

* vbp: 5 uA, 0.83 uA/um, gm/ID 14, L 0.5 (gmid_pfet_01v8_tt); tail, CMFB target and aux amps follow it
xdbp     vbp vbp vdda vdda            sky130_fd_pr__pfet_01v8       w=6      l=0.5   nf=1   ad=1.74    as=1.74    pd=12.58   ps=12.58
xmbn     vbn vbp vdda vdda            sky130_fd_pr__pfet_01v8       w=6      l=0.5   nf=1   ad=1.74    as=1.74    pd=12.58   ps=12.58
* vbn: 5 uA, 2 uA/um, gm/ID 16, L 0.5 (gmid_nfet_01v8_tt); the OTA sinks are kept off the ibias pin
xdbn     vbn vbn vssa vssa            sky130_fd_pr__nfet_01v8       w=2.5    l=0.5   nf=1   ad=0.725   as=0.725   pd=5.58    ps=5.58

* ------------------------------------------------------------------------------
* Regulated node references
* ------------------------------------------------------------------------------

* vnref = 5 uA x 50 kohm = 0.25 V, the NMOS folding node target; vbnc sits one cascode VGS above it
xmnc     vbnc vbp vdda vdda           sky130_fd_pr__pfet_01v8       w=6      l=0.5   nf=1   ad=1.74    as=1.74    pd=12.58   ps=12.58
* cascode replica: 1.67 uA/um, the main NMOS cascode density (gmid_nfet_01v8_tt)
xdnc     vbnc vbnc vnref vssa         sky130_fd_pr__nfet_01v8       w=3      l=0.5   nf=1   ad=0.87    as=0.87    pd=6.58    ps=6.58
xrn      vnref vssa vssa              sky130_fd_pr__res_high_po_0p35 l=52

* vpref = vdda - 0.25 V, the PMOS folding node target, tracking the supply; vbpc one VSG below it
xrp      vdda vpref vssa              sky130_fd_pr__res_high_po_0p35 l=52
* cascode replica: 1 uA/um, the main PMOS cascode density (gmid_pfet_01v8_lvt_tt)
xdpc     vbpc vbpc vpref vdda         sky130_fd_pr__pfet_01v8_lvt   w=5      l=0.35  nf=1   ad=1.45    as=1.45    pd=10.58   ps=10.58

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cw_vbp     vbp     vssa  20f
cw_vbn     vbn     vssa  20f
cw_vbnc    vbnc    vssa  10f
cw_vbpc    vbpc    vssa  10f
cw_vnref   vnref   vssa  10f
cw_vpref   vpref   vssa  10f

.ends bias
