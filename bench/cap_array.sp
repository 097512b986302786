* ==============================================================================
* cap_array.sp: charge-transfer ratios of the capacitor array
* ==============================================================================

* ------------------------------------------------------------------------------
* Summing nodes at the OTA input level, references through 50 ohm
* ------------------------------------------------------------------------------

vground  vssa  0     0
vtpa     htpa  0     0.5
rtpa     htpa  tpa   50
vtna     htna  0     0.5
rtna     htna  tna   50
vtpb     htpb  0     0.5
rtpb     htpb  tpb   50
vtnb     htnb  0     0.5
rtnb     htnb  tnb   50

* ------------------------------------------------------------------------------
* Bottom plates, held at mid-scale through 1 kohm, AC on one at a time
* ------------------------------------------------------------------------------

vspa     dspa  0     dc 0.8 ac 0
rspa     dspa  spa   1k
vsna     dsna  0     dc 0.8 ac 0
rsna     dsna  sna   1k
vfpa     dfpa  0     dc 0.8 ac 0
rfpa     dfpa  fpa   1k
vfna     dfna  0     dc 0.8 ac 0
rfna     dfna  fna   1k
vspb     dspb  0     dc 0.8 ac 0
rspb     dspb  spb   1k
vsnb     dsnb  0     dc 0.8 ac 0
rsnb     dsnb  snb   1k
vfpb     dfpb  0     dc 0.8 ac 0
rfpb     dfpb  fpb   1k
vfnb     dfnb  0     dc 0.8 ac 0
rfnb     dfnb  fnb   1k

xdut tpa tna spa sna fpa fna tpb tnb spb snb fpb fnb vssa cap_array

* ------------------------------------------------------------------------------
* Charge transfer
* ------------------------------------------------------------------------------

* Each capacitance is the summing-node current over the voltage across it, so
* the source resistors drop out. Top-plate capacitance to ground carries no
* current into the summing-node source. The vector is named cap because c
* already names the speed of light in ngspice's constant plot.
.control
set numdgt = 12
let w = 2 * pi * 1e6

alter @vspa[acmag] = 1
ac lin 1 1meg 1meg
let cap = imag(vtpa#branch / (v(spa) - v(tpa))) / w
set run_spa = $curplot
alter @vspa[acmag] = 0
alter @vfpa[acmag] = 1
ac lin 1 1meg 1meg
let cap = imag(vtpa#branch / (v(fpa) - v(tpa))) / w
set run_fpa = $curplot
alter @vfpa[acmag] = 0

alter @vsna[acmag] = 1
ac lin 1 1meg 1meg
let cap = imag(vtna#branch / (v(sna) - v(tna))) / w
set run_sna = $curplot
alter @vsna[acmag] = 0
alter @vfna[acmag] = 1
ac lin 1 1meg 1meg
let cap = imag(vtna#branch / (v(fna) - v(tna))) / w
set run_fna = $curplot
alter @vfna[acmag] = 0

alter @vspb[acmag] = 1
ac lin 1 1meg 1meg
let cap = imag(vtpb#branch / (v(spb) - v(tpb))) / w
set run_spb = $curplot
alter @vspb[acmag] = 0
alter @vfpb[acmag] = 1
ac lin 1 1meg 1meg
let cap = imag(vtpb#branch / (v(fpb) - v(tpb))) / w
set run_fpb = $curplot
alter @vfpb[acmag] = 0

alter @vsnb[acmag] = 1
ac lin 1 1meg 1meg
let cap = imag(vtnb#branch / (v(snb) - v(tnb))) / w
set run_snb = $curplot
alter @vsnb[acmag] = 0
alter @vfnb[acmag] = 1
ac lin 1 1meg 1meg
let cap = imag(vtnb#branch / (v(fnb) - v(tnb))) / w
set run_fnb = $curplot
alter @vfnb[acmag] = 0

* ratio (Cs + Cf) / Cf of each path and side, capacitances in fF
let cs_ap_ff = {$run_spa}.cap * 1e15
let cf_ap_ff = {$run_fpa}.cap * 1e15
let ratio_ap = (cs_ap_ff + cf_ap_ff) / cf_ap_ff
let cs_an_ff = {$run_sna}.cap * 1e15
let cf_an_ff = {$run_fna}.cap * 1e15
let ratio_an = (cs_an_ff + cf_an_ff) / cf_an_ff
let cs_bp_ff = {$run_spb}.cap * 1e15
let cf_bp_ff = {$run_fpb}.cap * 1e15
let ratio_bp = (cs_bp_ff + cf_bp_ff) / cf_bp_ff
let cs_bn_ff = {$run_snb}.cap * 1e15
let cf_bn_ff = {$run_fnb}.cap * 1e15
let ratio_bn = (cs_bn_ff + cf_bn_ff) / cf_bn_ff

* differential gain of a path: mean of its two sides
let path_mismatch_pct = 100 * ((ratio_ap + ratio_an) / (ratio_bp + ratio_bn) - 1)

print cs_ap_ff cf_ap_ff cs_an_ff cf_an_ff cs_bp_ff cf_bp_ff cs_bn_ff cf_bn_ff
print ratio_ap ratio_an ratio_bp ratio_bn path_mismatch_pct
.endc

.end
