* ==============================================================================
* cap_array.spice: Cs and Cf of both paths, common centroid
* ==============================================================================

.subckt cap_array tpa tna spa sna fpa fna tpb tnb spb snb fpb fnb vssa

* Unit placement, rows r1 to r4 and columns c1 to c4 inside a ring of dummies
* (r0, r5, c0, c5). Each capacitor holds two units placed point-symmetric about
* the array centre. Letters: s or f (Cs or Cf), a or b (path), p or n (side).
*
*        c1    c2    c3    c4
*   r1   sap   fap   sbn   fbn
*   r2   sbp   fbp   san   fan
*   r3   fan   san   fbp   sbp
*   r4   fbn   sbn   fap   sap
*
* 11.03 um drawn is 11.18 um effective (sw_cap_mim_dw), 0.25 pF at 2 fF/um2.
* The first terminal is the top plate, which faces the summing node.

* ------------------------------------------------------------------------------
* Active units
* ------------------------------------------------------------------------------

xu_r1c1  tpa  spa  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu_r1c2  tpa  fpa  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu_r1c3  tnb  snb  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu_r1c4  tnb  fnb  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu_r2c1  tpb  spb  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu_r2c2  tpb  fpb  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu_r2c3  tna  sna  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu_r2c4  tna  fna  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu_r3c1  tna  fna  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu_r3c2  tna  sna  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu_r3c3  tpb  fpb  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu_r3c4  tpb  spb  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu_r4c1  tnb  fnb  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu_r4c2  tnb  snb  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu_r4c3  tpa  fpa  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xu_r4c4  tpa  spa  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ------------------------------------------------------------------------------
* Dummy ring
* ------------------------------------------------------------------------------

xd_r0c0  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r0c1  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r0c2  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r0c3  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r0c4  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r0c5  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r1c0  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r1c5  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r2c0  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r2c5  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r3c0  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r3c5  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r4c0  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r4c5  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r5c0  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r5c1  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r5c2  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r5c3  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r5c4  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xd_r5c5  vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.ends cap_array
