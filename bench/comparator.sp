comparator testbench
* ==============================================================================
* comparator.sp: sub-ADC thresholds from successive approximation
* ==============================================================================

.include ../spice/clock_gen.spice

* Decision k is taken on clock edge k + 3, at t0 + k*half. Both comparators
* search at once, each on its own pair of OTA outputs, and each pair also
* carries a copy of the other comparator, far from its threshold, as the
* macro's shared outputs do.
.param half=62.5n t0={20.25n+3*half} vh={vdd/2}
.csparam half={half} t0={t0}

* OTA output common mode at a decision
.param vcmo=0.78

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
* Clock generator
* ------------------------------------------------------------------------------

* 8 MHz at 50% duty, as in the conversions, with the enables low: the phases,
* gaps, strobes and decision latches run on the clock alone, with the delays
* of the bench's own corner.
vclk   clk_s    0      pulse(0 {vdd} 20n 0.5n 0.5n {half-0.5n} {2*half})
rclk   clk_s    clk    1k
ven    en_s     0      0
ren    en_s     en     1k

xclk   clk en en en en en qhi qlo
+      p1 p1b p2 p2b rst rstb rsti strobe dec_hi dec_lo trk trkb
+      top_a conn_a so_a sob_a fo_a fob_a rhi_a rhib_a rlo_a rlob_a rz_a rzb_a
+      top_b conn_b so_b sob_b fo_b fob_b rhi_b rhib_b rlo_b rlob_b rz_b rzb_b
+      vddd 0 clock_gen

* ------------------------------------------------------------------------------
* Successive approximation
* ------------------------------------------------------------------------------

* Each comparator's input starts at 150 mV and moves after each of its first
* eight decisions by 32 mV, 16 mV and so on down to 0.25 mV, toward its
* threshold (acc_hi, acc_lo). Its last two decisions retest the result 1 mV
* above and below it. The moves fall 15 to 25 ns after each edge, while the
* decision latches hold, and 1e-4 charges 1 pF by one volt in the 10 ns window.
bk     kk       0      v = floor((time - {t0} + {half/2})/{half})
vwin   win      0      pulse(0 1 {t0+15n} 0.1n 0.1n 10n {half})
vinit  init     0      0.15
racch  init     acc_hi 1T
cacch  acc_hi   0      1p
raccl  init     acc_lo 1T
caccl  acc_lo   0      1p
bacch  0        acc_hi i = (v(kk) >= 0)*(v(kk) < 8)*v(win)*1e-4*0.032*pow(0.5, v(kk))
+                          *(v(xclk.dh) > {vh} ? -1 : 1)
baccl  0        acc_lo i = (v(kk) >= 0)*(v(kk) < 8)*v(win)*1e-4*0.032*pow(0.5, v(kk))
+                          *(v(xclk.dl) > {vh} ? -1 : 1)
bver   ver      0      v = (v(kk) >= 8)*0.001*(1 - 2*(v(kk) - 2*floor(v(kk)/2)))
bdinh  dinh     0      v = v(acc_hi) + v(ver)
bdinl  dinl     0      v = -(v(acc_lo) + v(ver))

* ------------------------------------------------------------------------------
* OTA outputs
* ------------------------------------------------------------------------------

bouthp outhp_s  0      v = {vcmo} + v(dinh)/2
bouthn outhn_s  0      v = {vcmo} - v(dinh)/2
boutlp outlp_s  0      v = {vcmo} + v(dinl)/2
boutln outln_s  0      v = {vcmo} - v(dinl)/2

* 1.5 pF of amplify load. Through 1 kohm it recovers from a strobe's kick
* in 1.5 ns, about as fast as the closed loop, which crosses over near 180 MHz.
routhp outhp_s  outhp  1k
couthp outhp    0      1.5p
routhn outhn_s  outhn  1k
couthn outhn    0      1.5p
routlp outlp_s  outlp  1k
coutlp outlp    0      1.5p
routln outln_s  outln  1k
coutln outln    0      1.5p

* In the macro the output common mode sits at 0.78 to 0.81 V at a decision,
* by corner, and falls by 100 to 160 mV within 0.8 ns of the strobe, most of
* it when the amplifying path's switches open on the late phase. vcmo takes
* the lowest level, and the late phases couple the fall onto both outputs
* (130 fF to 1.76 pF, 120 mV at 1.62 V and 146 mV at 1.98 V); the next phase's
* rise undoes it.
ckphp  p1       outhp  130f
ckphn  p1       outhn  130f
ckqhp  p2       outhp  130f
ckqhn  p2       outhn  130f
ckplp  p1       outlp  130f
ckpln  p1       outln  130f
ckqlp  p2       outlp  130f
ckqln  p2       outln  130f

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xlad     vrefp vrefn vthp vcm vthn 0 ref_ladder
xcmp_hi  outhp outhn vthp vthn strobe qhi vdda 0 comparator
xcmp_lo  outln outlp vthp vthn strobe qlo vdda 0 comparator

* the other comparator of each pair
xcmp_hl  outhn outhp vthp vthn strobe qhl vdda 0 comparator
xcmp_lh  outlp outln vthp vthn strobe qlh vdda 0 comparator

* clock_gen to the stage, about 150 um a line
cwstb  strobe   0      15f
cwqhi  qhi      0      15f
cwqlo  qlo      0      15f
cwqhl  qhl      0      15f
cwqlh  qlh      0      15f
cwp1   p1       0      15f
cwp2   p2       0      15f

* ------------------------------------------------------------------------------
* Thresholds
* ------------------------------------------------------------------------------

* The input of a decision is read 1 ns before its edge, and the decision 20 ns
* after it. A threshold lies half way between the largest input that read 0
* and the smallest that read 1. Each comparator must read both, every input
* that read 0 must lie below every input that read 1, and the other comparator
* of each pair must never fire; anything else gives an error of 999 mV.
.control
save v(outhp) v(outhn) v(outlp) v(outln) v(xclk.dh) v(xclk.dl) v(qhl) v(qlh)
let tstop = t0 + 10*half
tran 1n $&tstop 0 5n
linearize

let h     = @vsupd[dc]/2
let dt    = 1n
let vdh   = v(outhp) - v(outhn)
let vdl   = v(outlp) - v(outln)
let vinh = vector(10)
let vinl = vector(10)
let dhi = vector(10)
let dlo = vector(10)
let k = 0
while k lt 10
  let tk = t0 + k*half
  let vinh[k] = vdh[floor((tk - 1n)/dt)]
  let vinl[k] = vdl[floor((tk - 1n)/dt)]
  let dhi[k] = v(xclk.dh)[floor((tk + 20n)/dt)] gt h
  let dlo[k] = v(xclk.dl)[floor((tk + 20n)/dt)] gt h
  let k = k + 1
end

* brackets of +vin for xcmp_hi and -vin for xcmp_lo
let zero_hi = -1
let one_hi = 1
let zero_lo = -1
let one_lo = 1
let k = 0
while k lt 10
  if dhi[k]
    let one_hi = min(one_hi, vinh[k])
  else
    let zero_hi = max(zero_hi, vinh[k])
  end
  if dlo[k]
    let one_lo = min(one_lo, -vinl[k])
  else
    let zero_lo = max(zero_lo, -vinl[k])
  end
  let k = k + 1
end
let ia = floor((t0 - half/2)/dt)
let ib = floor(tstop/dt) - 1
let wrong = (vecmax(v(qhl)[ia,ib]) gt h) + (vecmax(v(qlh)[ia,ib]) gt h)
let good_hi = (zero_hi gt 0) and (one_hi lt 1) and (zero_hi lt one_hi) and (wrong eq 0)
let good_lo = (zero_lo gt 0) and (one_lo lt 1) and (zero_lo lt one_lo) and (wrong eq 0)
let vth_hi = 1.149
let vth_lo = -1.149
if good_hi
  let vth_hi = (zero_hi + one_hi)/2
end
if good_lo
  let vth_lo = -(zero_lo + one_lo)/2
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
