* ==============================================================================
* boost_loop.sp: loops of the four gain-boost amplifiers
* ==============================================================================

.param hold=0 amp_a=1 vt=0
.param up={vt > 0.1 ? 1 : 0} down={vt < -0.1 ? 1 : 0}

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vsupply  vsup   0      {vdd}
rsupply  vsup   vdda   1
vground  vssa   0      0
vrefps   vrefps 0      1.1
rrefp    vrefps vrefp  50
vrefns   vrefns 0      0.5
rrefn    vrefns vrefn  50
ibias    vdda   ibias  10u

xbias   ibias vbn vbp vbnc vbpc vnref vpref vdda vdda vssa bias
xladder vrefp vrefn vthp vcm vthn vssa ref_ladder

* ------------------------------------------------------------------------------
* Switch phases
* ------------------------------------------------------------------------------

* the clock generator's line drivers, about 500 ohm
.subckt phase_drive out level=0
vlevel  level_s 0    {level}
rout    level_s out  500
.ends phase_drive

* Path A amplifies (or holds) while path B samples. Path B's amplify phase is
* the mirror image and reads within 0.01 deg of it at tt, so it is not run.
.param ampl_a={amp_a * (1 - hold)} ampl_b={(1 - amp_a) * (1 - hold)}
.param smp_a={ampl_b} smp_b={ampl_a}
.param conn_a={ampl_a + hold} conn_b={ampl_b}
.param so_a={smp_a + hold} so_b={smp_b}
.param fo_a={ampl_a + hold + smp_a} fo_b={ampl_b + smp_b}
.param top_a={smp_a} top_b={smp_b}
.param zero={1 - up - down}

xtop_a   top_a   phase_drive level={top_a * vdd}
xconn_a  conn_a  phase_drive level={conn_a * vdd}
xso_a    so_a    phase_drive level={so_a * vdd}
xsob_a   sob_a   phase_drive level={(1 - so_a) * vdd}
xfo_a    fo_a    phase_drive level={fo_a * vdd}
xfob_a   fob_a   phase_drive level={(1 - fo_a) * vdd}
xrhi_a   rhi_a   phase_drive level={ampl_a * up * vdd}
xrhib_a  rhib_a  phase_drive level={(1 - ampl_a * up) * vdd}
xrlo_a   rlo_a   phase_drive level={ampl_a * down * vdd}
xrlob_a  rlob_a  phase_drive level={(1 - ampl_a * down) * vdd}
xrz_a    rz_a    phase_drive level={ampl_a * zero * vdd}
xrzb_a   rzb_a   phase_drive level={(1 - ampl_a * zero) * vdd}

xtop_b   top_b   phase_drive level={top_b * vdd}
xconn_b  conn_b  phase_drive level={conn_b * vdd}
xso_b    so_b    phase_drive level={so_b * vdd}
xsob_b   sob_b   phase_drive level={(1 - so_b) * vdd}
xfo_b    fo_b    phase_drive level={fo_b * vdd}
xfob_b   fob_b   phase_drive level={(1 - fo_b) * vdd}
xrhi_b   rhi_b   phase_drive level={ampl_b * up * vdd}
xrhib_b  rhib_b  phase_drive level={(1 - ampl_b * up) * vdd}
xrlo_b   rlo_b   phase_drive level={ampl_b * down * vdd}
xrlob_b  rlob_b  phase_drive level={(1 - ampl_b * down) * vdd}
xrz_b    rz_b    phase_drive level={ampl_b * zero * vdd}
xrzb_b   rzb_b   phase_drive level={(1 - ampl_b * zero) * vdd}

xtrk     trk     phase_drive level=0
xtrkb    trkb    phase_drive level={vdd}
xrst     rst     phase_drive level=0
xrstb    rstb    phase_drive level={vdd}
xstrobe  strobe  phase_drive level=0

* CMFB frozen in p1: set a senses, set b is at its refresh levels
xp1      p1      phase_drive level={vdd}
xp1b     p1b     phase_drive level=0
xp2      p2      phase_drive level=0
xp2b     p2b     phase_drive level={vdd}

* ------------------------------------------------------------------------------
* OTA from its leaves, each boost loop broken at its cascode gate
* ------------------------------------------------------------------------------

* sump carries the p-side top plates, so it is the input that lowers outp
xcore  sumn sump outp outn rst rstb rst ctl
+      nfold_p nfold_n g_np g_nn pfold_p pfold_n g_pp g_pn
+      vrefn vbp vbn vdda vssa ota_core
xbnp   nfold_p vnref a_np vbp vbn vbnc vdda vssa boost_amp_n
xbnn   nfold_n vnref a_nn vbp vbn vbnc vdda vssa boost_amp_n
xbpp   pfold_p vpref a_pp vbp vbn vbpc vdda vssa boost_amp_p
xbpn   pfold_n vpref a_pn vbp vbn vbpc vdda vssa boost_amp_p
xcmfb  outp outn ctl p1 p1b p2 p2b vcm vbp vdda vssa cmfb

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
* Stage around the OTA
* ------------------------------------------------------------------------------

vinp     vinp    0 0.8
vinn     vinn    0 0.8
xboot_ap vinp spa trk trkb vdda vssa bootstrap_switch
xboot_an vinn sna trk trkb vdda vssa bootstrap_switch
xboot_bp vinp spb trk trkb vdda vssa bootstrap_switch
xboot_bn vinn snb trk trkb vdda vssa bootstrap_switch

xarray tpa tna spa sna fpa fna tpb tnb spb snb fpb fnb vssa cap_array
xpath_a tpa tna spa sna fpa fna sump sumn outp outn vrefp vrefn vcm
+       top_a conn_a so_a sob_a fo_a fob_a trk trkb rhi_a rhib_a rlo_a rlob_a rz_a rzb_a
+       vdda vssa path_switches
xpath_b tpb tnb spb snb fpb fnb sump sumn outp outn vrefp vrefn vcm
+       top_b conn_b so_b sob_b fo_b fob_b trk trkb rhi_b rhib_b rlo_b rlob_b rz_b rzb_b
+       vdda vssa path_switches

xcmp_hi outp outn vthp vthn strobe qhi vdda vssa comparator
xcmp_lo outn outp vthp vthn strobe qlo vdda vssa comparator

* wire estimates as in the stage
cw_outp outp vssa 20f
cw_outn outn vssa 20f
cw_sump sump vssa 8f
cw_sumn sumn vssa 8f

* ------------------------------------------------------------------------------
* DC servos (open above 1 Hz)
* ------------------------------------------------------------------------------

* The summing nodes sit at vrefn and hold the differential output at vt, and
* ctl sits at the SC steady state.
esrv_p   srvp   0 vol='v(vrefn) - 0.5*(v(outp) - v(outn) - vt)'
esrv_n   srvn   0 vol='v(vrefn) + 0.5*(v(outp) - v(outn) - vt)'
lsrv_p   srvp   sumn 1e9
lsrv_n   srvn   sump 1e9
ectl     ctlsrv 0 vol='(v(outp) + v(outn))/2 - v(vcm) + v(vbp)'
lctl     ctlsrv ctl 1e9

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
