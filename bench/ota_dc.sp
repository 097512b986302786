* ==============================================================================
* ota_dc.sp: OTA DC gain over the differential output swing
* ==============================================================================

.include ../spice/ota.spice
.include ../spice/clock_gen.spice

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vsupply  vsup  0     {vdd}
rsupply  vsup  vdda  1
vground  vssa  0     0
vcmo     vcmos 0     0.8
rcmo     vcmos vcmo  50
vrefn    vrns  0     0.5
rrefn    vrns  vrefn 50
ibias    vdda  ibias 10u

* ------------------------------------------------------------------------------
* CMFB phases, 8 MHz, 2 ns gaps
* ------------------------------------------------------------------------------

* The phases run for 15 periods, until the common mode has settled, and then
* stop with p1 high. In operation the CMFB moves charge only at the phase edges,
* while a running clock at a fixed output would load each output with
* 1/(2 f Cs). Each pulse train feeds the clock generator's own line drivers.
vsupd    vsupd  0     {vdd}
rsupd    vsupd  vddd  1
vp1low   p1low_s 0 pulse(0 {vdd} 60.5n 0.5n 0.5n 66n 125n 15)
rp1low   p1low_s p1low 1k
vp2high  p2high_s 0 pulse(0 {vdd} 64.5n 0.5n 0.5n 58n 125n 15)
rp2high  p2high_s p2high 1k
xdp1     p1low  p1    vddd 0 clock_gen_buf3
xdp1b    p1low  p1b   vddd 0 clock_gen_buf2
xdp2     p2high p2    vddd 0 clock_gen_buf2
xdp2b    p2high p2b   vddd 0 clock_gen_buf3

* reset off, through the drivers' output impedance
vrst     rst_s  0     0
rrst     rst_s  rst   500
vrstb    rstb_s 0     {vdd}
rrstb    rstb_s rstb  500

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xbias  ibias vbn vbp vbnc vbpc vnref vpref spare vdda vssa bias
vspare spare vdda 0
xota   inp inn outp outn rst rstb rst p1 p1b p2 p2b vcmo vrefn
+      vbn vbp vbnc vbpc vnref vpref vdda vssa ota
clp    outp 0 1p
cln    outn 0 1p

* The SC CMFB leaves ctl without a DC path. This inductor gives the operating
* point its steady-state value and carries no current within the run.
ectl   ctlsrv 0 vol='(v(outp)+v(outn))/2 - v(vcmo) + v(vbp)'
lctl   ctlsrv xota.ctl 1e9

* ------------------------------------------------------------------------------
* Output servo
* ------------------------------------------------------------------------------

* A PI loop moves the input until the output follows the staircase target.
* The target starts at zero, where the operating point converges easily.
* The input is kept in units of 0.1 mV (vidx) so its value stays well above vntol.
vtarget  target 0 pwl(0 0 0.3u 0 0.5u -0.6 4u -0.6 4.1u -0.5 6u -0.5 6.1u -0.4 8u -0.4 8.1u -0.3
+                     10u -0.3 10.1u -0.2 12u -0.2 12.1u -0.1 14u -0.1 14.1u 0 16u 0
+                     16.1u 0.1 18u 0.1 18.1u 0.2 20u 0.2 20.1u 0.3 22u 0.3 22.1u 0.4
+                     24u 0.4 24.1u 0.5 26u 0.5 26.1u 0.6)
evod     vod    0 vol='v(outp) - v(outn)'
gint     0 integ    cur='0.63*(v(target) - v(vod))'
cint     integ  0   1n
rint     integ  0   1e15
evidx    vidx   0 vol='200*(v(target) - v(vod)) + v(integ)'
einp     inps   0 vol='0.5 + v(vidx)/2e4'
einn     inns   0 vol='0.5 - v(vidx)/2e4'
rinp     inps   inp 1k
rinn     inns   inn 1k
evcm     vcm    0 vol='(v(outp) + v(outn))/2'

.control
save vod vidx vcm
tran 0.5n 28u 0 2n

* level averages over the last six clock periods of each step
let nlev = 13
let vo = vector(13)
let vi = vector(13)
let k = 0
while k < nlev
  let t1 = 3.125e-6 + 2e-6*k
  let t2 = t1 + 0.75e-6
  meas tran vo_avg avg vod from=$&t1 to=$&t2
  meas tran vi_avg avg vidx from=$&t1 to=$&t2
  let vo[k] = vo_avg
  let vi[k] = vi_avg*1e-4
  let k = k + 1
end

* incremental gain of each step
let gains = vector(12)
let k = 0
while k < 12
  let gains[k] = abs((vo[k+1] - vo[k]) / (vi[k+1] - vi[k]))
  let k = k + 1
end
let gain_min_db = 20*log10(vecmin(gains))
let gain_mid_db = 20*log10(abs((vo[7] - vo[5]) / (vi[7] - vi[5])))
let swing_v = abs(vo[12] - vo[0])
meas tran vcm_out avg vcm from=15.125u to=15.875u
echo "gain_min_db = $&gain_min_db"
echo "gain_mid_db = $&gain_mid_db"
echo "swing_v = $&swing_v"
echo "vcm_out_v = $&vcm_out"

* CPU seconds of this ngspice process, for the simulation budget
set dol = "$"
shell ps --no-headers -o cputimes -p $dol{PPID} | xargs echo cpu_s =
.endc

.end
