comparator testbench
* ==============================================================================
* comparator.sp: sub-ADC thresholds from slow input ramps
* ==============================================================================

.include ../spice/clock_gen.spice

* ramps of n strobes, step apart, from fhi and from -flo (set by the control section)
.param per=62.5n t0=40n n=32 step=4m fhi=88m flo=88m
.csparam per={per} t0={t0}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsupa  vdda_s   0      {vdd}
rsupa  vdda_s   vdda   1
vsupd  vddd_s   0      {vdd}
rsupd  vddd_s   vddd   1

vrefp  vrefp_s  0      1.1
rrefp  vrefp_s  vrefp  50
vrefn  vrefn_s  0      0.5
rrefn  vrefn_s  vrefn  50

* ------------------------------------------------------------------------------
* Strobe and gap
* ------------------------------------------------------------------------------

* One strobe a half period, shaped as clock_gen makes it at tt: strobe high
* for 4 ns, gap from 0.7 to 2.9 ns after the strobe rises. The strobe driver
* inverts, so its input pulses low.
vstb   stb_s    0      pulse({vdd} 0 {t0-0.25n} 0.5n 0.5n 3.5n {per})
rstb   stb_s    stb    1k
vgn    gn_s     0      pulse(0 {vdd} {t0+0.45n} 0.5n 0.5n 1.7n {per})
rgn    gn_s     gn     1k

xdrv   stb      strobe vddd   0      clock_gen_buf3
xgnb   gn       gnb    vddd   0      clock_gen_inv wn=1 wp=2

* ------------------------------------------------------------------------------
* OTA outputs
* ------------------------------------------------------------------------------

* Strobe k sees a differential input of fhi + k*step, and strobe n + k sees
* -(flo + k*step). The jump between the ramps lies half a period from both
* neighbouring strobes.
.param ta={t0-per/2} tb={t0+(n-0.5)*per} tc={t0+(2*n-0.5)*per}
.param vha={fhi-step/2} vhb={fhi+(n-0.5)*step}
.param vla={flo-step/2} vlb={flo+(n-0.5)*step}
voutp  outp_s   0      pwl(0 {0.8+vha/2} {ta} {0.8+vha/2} {tb} {0.8+vhb/2}
+                          {tb+1n} {0.8-vla/2} {tc} {0.8-vlb/2})
voutn  outn_s   0      pwl(0 {0.8-vha/2} {ta} {0.8-vha/2} {tb} {0.8-vhb/2}
+                          {tb+1n} {0.8+vla/2} {tc} {0.8+vlb/2})

* 1.5 pF of amplify load. Through 1 kohm it recovers from a strobe's kick
* in 1.5 ns, about as fast as the closed loop, which crosses over near 180 MHz.
routp  outp_s   outp   1k
coutp  outp     0      1.5p
routn  outn_s   outn   1k
coutn  outn     0      1.5p

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xlad     vrefp vrefn vthp vcm vthn 0 ref_ladder
xcmp_hi  outp outn vthp vthn strobe qhi vdda 0 comparator
xcmp_lo  outn outp vthp vthn strobe qlo vdda 0 comparator

* decision latches of clock_gen
xldh   qhi      gn     gnb    dh     dhb    vddd   0    clock_gen_latch
xldl   qlo      gn     gnb    dl     dlb    vddd   0    clock_gen_latch

* clock_gen to the stage, about 150 um a line
cwstb  strobe   0      15f
cwqhi  qhi      0      15f
cwqlo  qlo      0      15f

* ------------------------------------------------------------------------------
* Thresholds
* ------------------------------------------------------------------------------

* A coarse pass in 4 mV steps from 88 to 212 mV of either sign, then a fine
* pass in 0.5 mV steps over the coarse step that tripped, 1 mV wider on each
* side. Each ramp must read a run of zeros and then a run of ones while the
* other comparator reads zero. Anything else, or a threshold beyond the
* coarse ramp, gives an error of 999 mV.
.control
save v(outp) v(outn) v(dh) v(dl)
set steps = 32
set step = 4m
set start_hi = 88m
set start_lo = 88m
set ok_hi = 1
set ok_lo = 1

foreach pass 1 2
  alterparam n = $steps
  alterparam step = $step
  alterparam fhi = $start_hi
  alterparam flo = $start_lo
  reset
  let tstop = t0 + (2*$steps - 0.25)*per
  tran 1n $&tstop 0 5n
  linearize

  let n     = $steps
  let h     = @vsupd[dc]/2
  let dt    = 1n
  let vdiff = v(outp) - v(outn)

  * input just before each strobe, decision while the latches hold it
  let vin = vector(2*n)
  let dhi = vector(2*n)
  let dlo = vector(2*n)
  let k = 0
  while k lt 2*n
    let tk = t0 + k*per
    let vin[k] = vdiff[floor((tk - 0.5n)/dt)]
    let dhi[k] = v(dh)[floor((tk + per/2)/dt)] gt h
    let dlo[k] = v(dl)[floor((tk + per/2)/dt)] gt h
    let k = k + 1
  end

  * run checks
  let ones_hi = dhi[0]
  let ones_lo = dlo[n]
  let flips_hi = 0
  let flips_lo = 0
  let wrong = dlo[0] + dhi[n]
  let k = 1
  while k lt n
    let ones_hi = ones_hi + dhi[k]
    let ones_lo = ones_lo + dlo[n+k]
    let flips_hi = flips_hi + (dhi[k] ne dhi[k-1])
    let flips_lo = flips_lo + (dlo[n+k] ne dlo[n+k-1])
    let wrong = wrong + dlo[k] + dhi[n+k]
    let k = k + 1
  end
  let good_hi = $ok_hi and (flips_hi eq 1) and (dhi[n-1] eq 1) and (wrong eq 0)
  let good_lo = $ok_lo and (flips_lo eq 1) and (dlo[2*n-1] eq 1) and (wrong eq 0)
  set ok_hi = "$&good_hi"
  set ok_lo = "$&good_lo"

  * first strobe that tripped
  let m_hi = n - ones_hi
  let m_lo = 2*n - ones_lo
  if good_hi
    let vth_hi = (vin[m_hi-1] + vin[m_hi])/2
  else
    let m_hi = 1
    let vth_hi = 1.149
  end
  if good_lo
    let vth_lo = (vin[m_lo-1] + vin[m_lo])/2
  else
    let m_lo = n + 1
    let vth_lo = -1.149
  end

  let next_hi = $start_hi + (m_hi - 1)*$step - 1m
  let next_lo = $start_lo + (m_lo - n - 1)*$step - 1m
  set start_hi = "$&next_hi"
  set start_lo = "$&next_lo"
  set steps = 13
  set step = 0.5m
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* Errors are signed against +150 mV and -150 mV of outp - outn, so a positive
* error moves either threshold up.
let err_hi_mv = (vth_hi - 0.15)*1e3
let err_lo_mv = (vth_lo + 0.15)*1e3
echo "err_hi_mv = $&err_hi_mv"
echo "err_lo_mv = $&err_lo_mv"

* CPU seconds of this ngspice process. ngspice expands every $ in a line
* itself, so the shell's PPID is reached through a variable.
set dol = "$"
shell ps --no-headers -o cputimes -p $dol{PPID} | xargs echo cpu_s =
.endc

.end
