* ==============================================================================
* path_switches.spice: switches of one capacitor path, both sides
* ==============================================================================

.subckt path_switches tp tn sp sn fp fn sump sumn outp outn vrefp vrefn vcm
+ top conn so sob fo fob join joinb rhi rhib rlo rlob rz rzb vdda vssa

* ------------------------------------------------------------------------------
* Top plates and summing nodes (0.5 V)
* ------------------------------------------------------------------------------

* top plates to vrefn, 1.7 kohm um at 1.1 V drive (delay_ss_cold) -> 425 ohm
xtop_p    tp    top   vrefn vssa  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15       ad=1.16  as=1.16  pd=8.58  ps=8.58
xtop_n    tn    top   vrefn vssa  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15       ad=1.16  as=1.16  pd=8.58  ps=8.58

* summing-node switches sit inside the loop, 1.7 kohm um (delay_ss_cold) -> 213 ohm
xconn_p   tp    conn  sump  vssa  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15  nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16
xconn_n   tn    conn  sumn  vssa  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15  nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16

* ------------------------------------------------------------------------------
* Output side (0.5 to 1.1 V)
* ------------------------------------------------------------------------------

* Both halves are weak over the middle of the range at ss_cold (31.8 and
* 56.7 kohm um at 0.8 V, delay_ss_cold). 24 um a half keeps the switch under
* 0.9 kohm from 0.5 to 1.1 V, so so and fo together sample 1.1 pF in 0.5 ns.
xso_p_n   sp    so    outp  vssa  sky130_fd_pr__nfet_01v8_lvt w=24   l=0.15  nf=4 ad=3.48  as=5.22  pd=25.16 ps=37.74
xso_p_p   sp    sob   outp  vdda  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.35  nf=4 ad=3.48  as=5.22  pd=25.16 ps=37.74
xso_n_n   sn    so    outn  vssa  sky130_fd_pr__nfet_01v8_lvt w=24   l=0.15  nf=4 ad=3.48  as=5.22  pd=25.16 ps=37.74
xso_n_p   sn    sob   outn  vdda  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.35  nf=4 ad=3.48  as=5.22  pd=25.16 ps=37.74

xfo_p_n   fp    fo    outp  vssa  sky130_fd_pr__nfet_01v8_lvt w=24   l=0.15  nf=4 ad=3.48  as=5.22  pd=25.16 ps=37.74
xfo_p_p   fp    fob   outp  vdda  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.35  nf=4 ad=3.48  as=5.22  pd=25.16 ps=37.74
xfo_n_n   fn    fo    outn  vssa  sky130_fd_pr__nfet_01v8_lvt w=24   l=0.15  nf=4 ad=3.48  as=5.22  pd=25.16 ps=37.74
xfo_n_p   fn    fob   outn  vdda  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.35  nf=4 ad=3.48  as=5.22  pd=25.16 ps=37.74

* join only carries the tracking charge of Cf, 1.3 kohm worst case
xjoin_p_n sp    join  fp    vssa  sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15  nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16
xjoin_p_p sp    joinb fp    vdda  sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35  nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16
xjoin_n_n sn    join  fn    vssa  sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15  nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16
xjoin_n_p sn    joinb fn    vdda  sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35  nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16

* ------------------------------------------------------------------------------
* References
* ------------------------------------------------------------------------------

* Each side carries one PMOS to vrefp, one NMOS to vrefn and one gate to vcm,
* so both sides load the control lines and the bottom plates alike.
* vrefp by PMOS, 11.3 kohm um at 1.1 V (delay_ss_cold) -> 570 ohm
* vrefn by NMOS, 1.7 kohm um at 0.5 V (delay_ss_cold) -> 570 ohm, as the PMOS
xrhi_p    sp    rhib  vrefp vdda  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.35  nf=4 ad=2.9   as=4.35  pd=21.16 ps=31.74
xrhi_n    sn    rhi   vrefn vssa  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15       ad=0.87  as=0.87  pd=6.58  ps=6.58
xrlo_p    sp    rlo   vrefn vssa  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15       ad=0.87  as=0.87  pd=6.58  ps=6.58
xrlo_n    sn    rlob  vrefp vdda  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.35  nf=4 ad=2.9   as=4.35  pd=21.16 ps=31.74

* vcm sits at 0.8 V, 0.6 kohm at ss_cold
xrz_p_n   sp    rz    vcm   vssa  sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15  nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16
xrz_p_p   sp    rzb   vcm   vdda  sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35  nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16
xrz_n_n   sn    rz    vcm   vssa  sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15  nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16
xrz_n_p   sn    rzb   vcm   vdda  sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35  nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwtp   tp   vssa 5f
cwtn   tn   vssa 5f
cwsp   sp   vssa 8f
cwsn   sn   vssa 8f
cwfp   fp   vssa 5f
cwfn   fn   vssa 5f
cwsump sump vssa 4f
cwsumn sumn vssa 4f
cwoutp outp vssa 10f
cwoutn outn vssa 10f

.ends path_switches
