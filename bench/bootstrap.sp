* ==============================================================================
* bootstrap.sp: bootstrap switch tracking from a supply ramp
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and control
* ------------------------------------------------------------------------------

vsup  sup   0     pwl(0 0 0.5u {vdd})
rsup  sup   vdda  1
vlvl  lvl   0     {vdd}

* 8 MHz frame: 250 ns of tracking every microsecond
vph   ph    0     pulse(0 1 1u 0.5n 0.5n 249.5n 1u)
bon   on    0     v = v(vdda) * v(ph)
bonb  onb   0     v = v(vdda) * (1 - v(ph))

* ------------------------------------------------------------------------------
* Switch under test
* ------------------------------------------------------------------------------

* input moves between the ends of its range in the middle of each off time,
* at 3 V/us, faster than any input the converter accepts
vsrc  src   0     pwl(0 0.5 2.5u 0.5 2.7u 1.1 3.5u 1.1 3.7u 0.5 4.5u 0.5 4.7u 1.1)
rsrc  src   vin   1k
xdut  vin   vout  on onb vdda 0 bootstrap_switch
cload vout  0     1p

* ------------------------------------------------------------------------------
* On-resistance probe
* ------------------------------------------------------------------------------

* input ramps 0.5 to 1.1 V during the fifth track, output held 10 mV above it
vramp rin   0     pwl(0 0.5 5.02u 0.5 5.23u 1.1)
brout rbuf  0     v = v(rin) + 0.01
vam   rbuf  rout  0
xron  rin   rout  on onb vdda 0 bootstrap_switch
biam  iabs  0     v = abs(i(vam))

bcap  vcap  0     v = v(xdut.top) - v(xdut.bot)
bchg  chg   0     v = v(vcap) - 0.98 * v(lvl)

.control
save v(vin) v(vout) v(on) v(onb) v(vdda) v(iabs) v(chg)
+    v(xdut.gate) v(xdut.top) v(xdut.bot) v(xdut.mid) v(xdut.ctl)
tran 0.02n 5.3u

* device voltages, each terminal pair once
let vg = v(xdut.gate)
let vt = v(xdut.top)
let vb = v(xdut.bot)
let vm = v(xdut.mid)
let vc = v(xdut.ctl)
let vi = v(vin)
let vo = v(vout)
let vd = v(vdda)
let von = v(on)
let voff = v(onb)
let vmax_device_v = 0
foreach pair vg-vo vg-vi vi-vo vg-vb vi-vb vb voff voff-vb von-vb vg-vt vg-vd vd-vt vc-vt vc-vg vd-vm vg-vm vm voff-vm von-vm von-vc vc-vb voff-vc
  let d = vecmax(abs($pair))
  let vmax_device_v = (vmax_device_v + d + abs(vmax_device_v - d)) / 2
end

* tracking error 0.5 ns before the switch opens
meas tran vhigh find v(vout) at=3.2495u
meas tran vlow  find v(vout) at=4.2495u
let elow  = abs(vlow - 0.5)
let ehigh = abs(vhigh - 1.1)
let track_error_mv = 1000 * (elow + ehigh + abs(elow - ehigh)) / 2

* on-resistance over the input range
meas tran imin min v(iabs) from=5.03u to=5.22u
let ron_max_ohm = 0.01 / imin

* start-up: a failed measure leaves the failing preset
let tchg = 1e-3
meas tran tchg when v(chg)=0 rise=1
let charged_us = tchg * 1e6

echo "vmax_device_v = $&vmax_device_v"
echo "track_error_mv = $&track_error_mv"
echo "ron_max_ohm = $&ron_max_ohm"
echo "charged_us = $&charged_us"
.endc

.end
