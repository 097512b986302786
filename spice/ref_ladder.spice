* ==============================================================================
* ref_ladder.spice: threshold ladder and reference decoupling
* ==============================================================================

.subckt ref_ladder vrefp vrefn vthp vcm vthn vssa

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------

* Eight equal units of 7.5 kohm (325 ohm/sq with the head) in 3:1:1:3 carry
* 10 uA from the 0.6 V reference. The unit mismatch is about 0.6%.
xr1   vrefp u1    vssa  sky130_fd_pr__res_high_po_0p69 l=14.8
xr2   u1    u2    vssa  sky130_fd_pr__res_high_po_0p69 l=14.8
xr3   u2    vthp  vssa  sky130_fd_pr__res_high_po_0p69 l=14.8

xr4   vthp  vcm   vssa  sky130_fd_pr__res_high_po_0p69 l=14.8
xr5   vcm   vthn  vssa  sky130_fd_pr__res_high_po_0p69 l=14.8

xr6   vthn  u6    vssa  sky130_fd_pr__res_high_po_0p69 l=14.8
xr7   u6    u7    vssa  sky130_fd_pr__res_high_po_0p69 l=14.8
xr8   u7    vrefn vssa  sky130_fd_pr__res_high_po_0p69 l=14.8

* ------------------------------------------------------------------------------
* Reference decoupling
* ------------------------------------------------------------------------------

* 13 units of 30 x 30 um give 21 pF at cap low (1.78 fF/um2)
xcr1  vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr2  vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr3  vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr4  vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr5  vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr6  vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr7  vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr8  vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr9  vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr10 vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr11 vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr12 vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr13 vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vcm takes the charge of the rz switches and the CMFB, 6 units (11 pF)
xcm1  vcm   vssa  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm2  vcm   vssa  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm3  vcm   vssa  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm4  vcm   vssa  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm5  vcm   vssa  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm6  vcm   vssa  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* thresholds, against comparator kickback (2 units each, tau 50 ns)
xcp1  vthp  vssa  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp2  vthp  vssa  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn1  vthn  vssa  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn2  vthn  vssa  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwthp vthp  vssa  5f
cwcm  vcm   vssa  10f
cwthn vthn  vssa  5f

.ends ref_ladder
