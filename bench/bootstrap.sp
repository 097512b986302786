bootstrap testbench
* ==============================================================================
* bootstrap.sp: bootstrapped switch from a supply ramp through its drivers
* ==============================================================================

.include ../spice/clock_gen.spice

* Edge kicks of a few mV are judged, and at the default tolerance they come
* out tens of mV wrong.
.option reltol=1e-4
.csparam supply = {vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsupa  supa   0      pwl(0 0 0.5u {vdd})
rsupa  supa   vdda   1
vsupd  supd   0      pwl(0 0 0.5u {vdd})
rsupd  supd   vddd   1

* ------------------------------------------------------------------------------
* Track phase through the clock_gen drivers
* ------------------------------------------------------------------------------

* 250 ns of tracking at 1, 2 and 3 us
vclk   clk    0      pwl(0 0 1u 0 1.0005u {vdd} 1.25u {vdd} 1.2505u 0
+                        2u 0 2.0005u {vdd} 2.25u {vdd} 2.2505u 0
+                        3u 0 3.0005u {vdd} 3.25u {vdd} 3.2505u 0)
rclk   clk    tk     1k
xdrvon tk     trk    vddd   0      clock_gen_buf2
xdrvof tk     trkb   vddd   0      clock_gen_buf3

* the join switches of both paths and the wires from clock_gen
xjna   outa   trk    outa   0      sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 m=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xjnb   outb   trk    outb   0      sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 m=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xjpa   outa   trkb   outa   vddd   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 m=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xjpb   outb   trkb   outb   vddd   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 m=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
cwtrk  trk    0      15f
cwtrkb trkb   0      15f

* ------------------------------------------------------------------------------
* Switches under test
* ------------------------------------------------------------------------------

* The inputs come up with the supply and swap ends while the switches are
* off, so each switch closes and opens at both 0.5 V and 1.1 V.
vsrca  srca   0      pwl(0 0 0.5u 0.5 1.5u 0.5 1.7u 1.1 2.5u 1.1 2.7u 0.5)
vsrcb  srcb   0      pwl(0 0 0.5u 1.1 1.5u 1.1 1.7u 0.5 2.5u 0.5 2.7u 1.1)
rsrca  srca   ina    1k
rsrcb  srcb   inb    1k
xa     ina    outa   trk    trkb   vdda   0      bootstrap_switch
xb     inb    outb   trk    trkb   vdda   0      bootstrap_switch

* bottom plates of Cs and Cf, about 1 pF
xcla   0      outa   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xclb   0      outb   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------------------------
* On-resistance probe
* ------------------------------------------------------------------------------

* input ramps 0.5 to 1.1 V during the third track, output held 10 mV above it
vramp  rin    0      pwl(0 0.5 3.02u 0.5 3.23u 1.1)
brout  rbuf   0      v = v(rin) + 0.01
vam    rbuf   rout   0
xr     rin    rout   trk    trkb   vdda   0      bootstrap_switch

.control
save v(vdda) v(trk) v(trkb) v(ina) v(inb) v(outa) v(outb) i(vam) i(vsupa)
+    v(xa.gate) v(xa.top) v(xa.bot) v(xa.ctl) v(xa.knee) v(xa.mid) v(xa.offf) v(xa.hold) v(xa.onf)
+    v(xb.gate) v(xb.top) v(xb.bot) v(xb.ctl) v(xb.knee) v(xb.mid) v(xb.offf) v(xb.hold) v(xb.onf)
tran 0.1n 3.3u

* ------------------------------------------------------------------------------
* Device voltages against the supply at the same instant
* ------------------------------------------------------------------------------

* every terminal pair of the switch's devices, once
let sup = v(vdda)
let excess = 0
let vmax_device_v = 0
set worst = none
foreach dut a b
  let vg = v(x{$dut}.gate)
  let vt = v(x{$dut}.top)
  let vb = v(x{$dut}.bot)
  let vc = v(x{$dut}.ctl)
  let vk = v(x{$dut}.knee)
  let vm = v(x{$dut}.mid)
  let vf = v(x{$dut}.offf)
  let vh = v(x{$dut}.hold)
  let vi = v(in{$dut})
  let vo = v(out{$dut})
  let vd = v(vdda)
  let vn = v(x{$dut}.onf)
  foreach pair vg-vi vg-vo vi-vo vg-vb vi-vb vh-vb vh vb vf vd-vg vd-vt vg-vt vc-vg vc-vt vd-vm vg-vm vf-vm vf-vb vm-vb vd-vc vc-vk vd-vk vn-vk vn-vb vk-vb vc-vb
    let over = vecmax(abs($pair) - sup)
    if over > excess
      let excess = over
      set worst = "$dut $pair"
    end
    let peak = vecmax(abs($pair))
    let vmax_device_v = (vmax_device_v + peak + abs(vmax_device_v - peak)) / 2
  end
end
let excess_mv = 1000 * excess
echo "largest excess: switch $worst"

* driver outputs beyond the rails, kept off the switch's transistors
let uon = vecmax(v(trk) - sup)
let uoff = vecmax(v(trkb) - sup)
let don = vecmax(-v(trk))
let doff = vecmax(-v(trkb))
let high = (uon + uoff + abs(uon - uoff)) / 2
let low = (don + doff + abs(don - doff)) / 2
let clock_overshoot_mv = 1000 * (high + low + abs(high - low)) / 2

* ------------------------------------------------------------------------------
* Tracking, hold and on-resistance
* ------------------------------------------------------------------------------

* tracking error 0.5 ns before the switches open, after a 0.6 V step
let ta2 = 1e3
let ta3 = 1e3
let tb2 = 1e3
let tb3 = 1e3
meas tran ta2 find v(outa) at=2.2495u
meas tran ta3 find v(outa) at=3.2495u
meas tran tb2 find v(outb) at=2.2495u
meas tran tb3 find v(outb) at=3.2495u
let ea = (abs(ta2 - 1.1) + abs(ta3 - 0.5) + abs(abs(ta2 - 1.1) - abs(ta3 - 0.5))) / 2
let eb = (abs(tb2 - 0.5) + abs(tb3 - 1.1) + abs(abs(tb2 - 0.5) - abs(tb3 - 1.1))) / 2
let track_error_mv = 1000 * (ea + eb + abs(ea - eb)) / 2

* held output while the input swaps ends
let ha1 = 1e3
let ha2 = -1e3
let hb1 = 1e3
let hb2 = -1e3
meas tran ha1 find v(outa) at=1.27u
meas tran ha2 find v(outa) at=1.99u
meas tran hb1 find v(outb) at=2.27u
meas tran hb2 find v(outb) at=2.99u
let da = abs(ha2 - ha1)
let db = abs(hb2 - hb1)
let hold_droop_mv = 1000 * (da + db + abs(da - db)) / 2

* trk falling through half the supply to the gate below the input, at
* both ends of the range
let halfway = v(trk) - 0.5 * v(vdda)
let gatea = v(xa.gate) - v(ina)
let gateb = v(xb.gate) - v(inb)
let tk1 = 0
let tk2 = 0
let ga1 = 1e-3
let ga2 = 1e-3
let gb1 = 1e-3
let gb2 = 1e-3
meas tran tk1 when halfway=0 fall=1 td=1.2u
meas tran tk2 when halfway=0 fall=1 td=2.2u
meas tran ga1 when gatea=0 fall=1 td=1.2u
meas tran ga2 when gatea=0 fall=1 td=2.2u
meas tran gb1 when gateb=0 fall=1 td=1.2u
meas tran gb2 when gateb=0 fall=1 td=2.2u
let oa = ((ga1 - tk1) + (ga2 - tk2) + abs((ga1 - tk1) - (ga2 - tk2))) / 2
let ob = ((gb1 - tk1) + (gb2 - tk2) + abs((gb1 - tk1) - (gb2 - tk2))) / 2
let off_ns = 1e9 * (oa + ob + abs(oa - ob)) / 2

* on-resistance over the input range
let imin = 1e-12
meas tran imin min i(vam) from=3.03u to=3.22u
let ron_max_ohm = 0.01 / abs(imin)

* ------------------------------------------------------------------------------
* Start-up and idle current
* ------------------------------------------------------------------------------

* boost capacitors at 98% of the final supply
let chga = v(xa.top) - v(xa.bot) - 0.98 * supply
let chgb = v(xb.top) - v(xb.bot) - 0.98 * supply
let ca = 1e-3
let cb = 1e-3
meas tran ca when chga=0 rise=1
meas tran cb when chgb=0 rise=1
let charged_us = 1e6 * (ca + cb + abs(ca - cb)) / 2

* supply current of the three switches, off and tracking
let ioff = 1
let ion = 1
meas tran ioff avg i(vsupa) from=1.8u to=1.99u
meas tran ion avg i(vsupa) from=2.15u to=2.24u
let idle_ua = 1e6 * (abs(ioff) + abs(ion) + abs(abs(ioff) - abs(ion))) / 2

echo "excess_mv = $&excess_mv"
echo "vmax_device_v = $&vmax_device_v"
echo "clock_overshoot_mv = $&clock_overshoot_mv"
echo "ron_max_ohm = $&ron_max_ohm"
echo "track_error_mv = $&track_error_mv"
echo "hold_droop_mv = $&hold_droop_mv"
echo "off_ns = $&off_ns"
echo "charged_us = $&charged_us"
echo "idle_ua = $&idle_ua"

* CPU seconds of this ngspice process. ngspice expands every $ in a line
* itself, so the shell's PPID is reached through a variable.
set dol = "$"
shell ps --no-headers -o cputimes -p $dol{PPID} | xargs echo cpu_s =
.endc

.end
