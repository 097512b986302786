* ==============================================================================
* mdac_loop.sp: MDAC loop gain in amplify and hold
* ==============================================================================

.include ../spice/ota.spice

.param hold=0 amp_a=0 vt=0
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

* Path A amplifies (or holds) while path B samples, or the other way round.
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

* CMFB frozen in p1
xp1      p1      phase_drive level={vdd}
xp1b     p1b     phase_drive level=0
xp2      p2      phase_drive level=0
xp2b     p2b     phase_drive level={vdd}

* ------------------------------------------------------------------------------
* Stage with the loop broken at the OTA inputs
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

xota gatep gaten outp outn rst rstb rst p1 p1b p2 p2b vcm vrefn
+    vbn vbp vbnc vbpc vnref vpref vdda vssa ota

xcmp_hi outp outn vthp vthn strobe qhi vdda vssa comparator
xcmp_lo outn outp vthp vthn strobe qlo vdda vssa comparator

* wire estimates as in the stage
cw_outp outp vssa 20f
cw_outn outn vssa 20f
cw_sump sump vssa 8f
cw_sumn sumn vssa 8f

* Voltage and current injection at the break, gate side against summing side
vinj_n gaten sump dc 0 ac 0.5
vinj_p gatep sumn dc 0 ac 0.5 180
iinj_n 0 gaten dc 0 ac 0
iinj_p 0 gatep dc 0 ac 0 180

* ------------------------------------------------------------------------------
* DC servos
* ------------------------------------------------------------------------------

* The gates hold the output at the residue vt, and the SC CMFB control sits at
* its settled value. The inductors carry DC only.
esrv_p   srvp   0 vol='v(vrefn) - 0.5*(v(outp) - v(outn) - vt)'
esrv_n   srvn   0 vol='v(vrefn) + 0.5*(v(outp) - v(outn) - vt)'
lsrv_p   srvp   gatep 1e9
lsrv_n   srvn   gaten 1e9
ectl     ctlsrv 0 vol='(v(outp) + v(outn))/2 - v(vcm) + v(vbp)'
lctl     ctlsrv xota.ctl 1e9

.control
set curplot = const
let worst = 1000
let count = 0
foreach mode 0 1 2
  foreach target -0.3 0 0.3
    if $mode = 2
      alterparam hold = 1
      alterparam amp_a = 1
    else
      alterparam hold = 0
      alterparam amp_a = $mode
    end
    alterparam vt = $target
    reset
    op
    let residue = v(outp) - v(outn)
    set residue_text = "$&residue"

    * voltage injection
    alter @vinj_n[acmag] = 0.5
    alter @vinj_p[acmag] = 0.5
    alter @iinj_n[acmag] = 0
    alter @iinj_p[acmag] = 0
    ac dec 40 1e5 1e10
    let tv = -(v(sump) - v(sumn)) / (v(gaten) - v(gatep))
    set vplot = $curplot

    * current injection
    alter @vinj_n[acmag] = 0
    alter @vinj_p[acmag] = 0
    alter @iinj_n[acmag] = 0.5
    alter @iinj_p[acmag] = 0.5
    ac dec 40 1e5 1e10
    let ix = i(vinj_n) - i(vinj_p)
    let ti = ix / (1 - ix)
    let loop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
    let loop_mag = mag(loop)
    let loop_phase = 180 / pi * cph(loop)
    * a failed meas keeps its old value, so each starts from an impossible one
    let crossover = -1
    let phase_at = -1000
    meas ac crossover when loop_mag=1 fall=1
    meas ac phase_at find loop_phase at=crossover
    if crossover > 0
      let margin = 180 + phase_at
      let crossover_mhz = crossover / 1e6
      if margin < worst
        let worst = margin
      end
      let count = count + 1
      echo "mode $mode (0 amplify B, 1 amplify A, 2 hold A), residue $residue_text V: crossover $&crossover_mhz MHz, margin $&margin deg"
    else
      echo "mode $mode, residue $residue_text V: no crossover found"
    end
  end
end
if count = 9
  echo "phase_margin_deg = $&worst"
end

* CPU seconds of this ngspice process, for the simulation budget
set dol = "$"
shell ps --no-headers -o cputimes -p $dol{PPID} | xargs echo cpu_s =
.endc

.end
