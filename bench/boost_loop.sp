* ==============================================================================
* boost_loop.sp: loops of the four gain-boost amplifiers
* ==============================================================================

.include ../spice/ota_core.spice
.include ../spice/boost_amp_n.spice
.include ../spice/boost_amp_p.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice

.param hold=0 vt=0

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

* the clock generator's line drivers, about 500 ohm
.subckt phase_drive out level=0
vlevel  level_s 0    {level}
rout    level_s out  500
.ends phase_drive

* CMFB frozen in p1: set a senses, set b is at its refresh levels
xp1      p1    phase_drive level={vdd}
xp1b     p1b   phase_drive level=0
xp2      p2    phase_drive level=0
xp2b     p2b   phase_drive level={vdd}
xrst     rst   phase_drive level=0
xrstb    rstb  phase_drive level={vdd}

* ------------------------------------------------------------------------------
* OTA from its leaves, each boost loop broken at its cascode gate
* ------------------------------------------------------------------------------

xbias  ibias vbn vbp vbnc vbpc vnref vpref spare vdda vssa bias
vspare spare vdda 0
xcore  inp inn outp outn rst rstb rst ctl
+      nfold_p nfold_n g_np g_nn pfold_p pfold_n g_pp g_pn
+      vrefn vbp vbn vdda vssa ota_core
xbnp   nfold_p vnref a_np vbp vbn vbnc vdda vssa boost_amp_n
xbnn   nfold_n vnref a_nn vbp vbn vbnc vdda vssa boost_amp_n
xbpp   pfold_p vpref a_pp vbp vbn vbpc vdda vssa boost_amp_p
xbpn   pfold_n vpref a_pn vbp vbn vbpc vdda vssa boost_amp_p
xcmfb  outp outn ctl p1 p1b p2 p2b vcmo vbp vdda vssa cmfb

* g is the cascode gate side, a the amplifier output side
vb_np  g_np a_np dc 0 ac 0
vb_nn  g_nn a_nn dc 0 ac 0
vb_pp  g_pp a_pp dc 0 ac 0
vb_pn  g_pn a_pn dc 0 ac 0
ib_np  0 g_np dc 0 ac 0
ib_nn  0 g_nn dc 0 ac 0
ib_pp  0 g_pp dc 0 ac 0
ib_pn  0 g_pn dc 0 ac 0

* ------------------------------------------------------------------------------
* Amplify and hold loads
* ------------------------------------------------------------------------------

* Cf 0.5 pF; Cs 0.5 pF to the references in amplify, to the output in hold
xcfp   inn outp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfn   inp outn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcsp   inn csbp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcsn   inp csbn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
csump  inn 0 50f
csumn  inp 0 50f
rcsgp  csbp vcmo {hold ? 1e12 : 10}
rcsop  csbp outp {hold ? 10 : 1e12}
rcsgn  csbn vcmo {hold ? 1e12 : 10}
rcson  csbn outn {hold ? 10 : 1e12}

* 0.35 pF a side always, 1.15 pF more in amplify
xclp   outp 0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcln   outn 0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
rl2p   outp l2p {hold ? 1e12 : 10}
rl2n   outn l2n {hold ? 1e12 : 10}
xcl2p  l2p 0 sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8
xcl2n  l2n 0 sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8

* ------------------------------------------------------------------------------
* DC servos (open above 1 Hz)
* ------------------------------------------------------------------------------

* the summing nodes sit at vrefn and hold the differential output at vt
esp    sp 0 vol='0.5 - 0.5*(v(outp) - v(outn) - vt)'
esn    sn 0 vol='0.5 + 0.5*(v(outp) - v(outn) - vt)'
lsp    sp inp 1e9
lsn    sn inn 1e9
* ctl at the SC steady state
ectl   ctlsrv 0 vol='(v(outp) + v(outn))/2 - v(vcmo) + v(vbp)'
lctl   ctlsrv ctl 1e9

.control
set pmmin_s = 1000
foreach j np nn pp pn
  set pmj_s = 1000
  set fcj_s = 1e12
  foreach h 0 1
    foreach v -0.3 0 0.3
      alterparam hold = $h
      alterparam vt = $v
      reset

      * voltage injection
      alter @vb_{$j}[acmag] = 1
      alter @ib_{$j}[acmag] = 0
      ac dec 40 1e3 1e10
      let tv = -v(a_{$j}) / v(g_{$j})
      set vplot = $curplot

      * current injection
      alter @vb_{$j}[acmag] = 0
      alter @ib_{$j}[acmag] = 1
      ac dec 40 1e3 1e10
      alter @ib_{$j}[acmag] = 0
      let ix = i(vb_{$j})
      let ti = ix / (1 - ix)
      let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
      let tmag = mag(t)
      let tph = 180/pi*cph(t)

      * a failed measure leaves the sentinels, which fail the row
      let fc = 1e-3
      let pha = -180
      meas ac fc when tmag=1 fall=1
      meas ac pha find tph at=fc
      let pm = 180 + pha
      echo "boost loop $j, hold $h, vt $v: crossover $&fc Hz, margin $&pm deg"

      let both = vector(2)
      let both[0] = pm
      let both[1] = $pmj_s
      let pmj = vecmin(both)
      set pmj_s = "$&pmj"
      let both[0] = fc
      let both[1] = $fcj_s
      let fcj = vecmin(both)
      set fcj_s = "$&fcj"
    end
  end
  let fcj_mhz = $fcj_s / 1e6
  echo "phase_margin_{$j}_deg = $pmj_s"
  echo "crossover_{$j}_mhz = $&fcj_mhz"
  let both = vector(2)
  let both[0] = $pmj_s
  let both[1] = $pmmin_s
  let pmmin = vecmin(both)
  set pmmin_s = "$&pmmin"
end
echo "phase_margin_deg = $pmmin_s"

* CPU seconds of this ngspice process, for the simulation budget
set dol = "$"
shell ps --no-headers -o cputimes -p $dol{PPID} | xargs echo cpu_s =
.endc

.end
