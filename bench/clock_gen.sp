clock_gen testbench
* ==============================================================================
* clock_gen.sp: phases, decisions and drivers over one conversion frame
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vsupd  vddd_s   0      {vdd}
rsupd  vddd_s   vddd   1
vsupa  vdda_s   0      {vdd}
rsupa  vdda_s   vdda   1
vsupf  vddf_s   0      {vdd}
rsupf  vddf_s   vddf   1

vrefp  vrefp_s  0      1.1
rrefp  vrefp_s  vrefp  50
vrefn  vrefn_s  0      0.5
rrefn  vrefn_s  vrefn  50

* ------------------------------------------------------------------------------
* Clock and enables
* ------------------------------------------------------------------------------

* 8 MHz at 49% duty (61.25 ns high), first rising edge at 10.25 ns
vclk   clk_s    0      pulse(0 {vdd} 10n 0.5n 0.5n 60.75n 125n)
rclk   clk_s    clk    1k

* Frame from h12 to h1 of the next conversion. The controller launches the
* phi1 enables 0.3 ns after each falling edge and the phi2 enables 0.3 ns
* after each rising edge.
vrun1   run1_s 0 pwl(
+ 0n 0  321.8n 0  322.1n {vdd}  946.8n {vdd}
+ 947.1n 0)
vhold1  hold1_s 0 pwl(
+ 0n 0  196.8n 0  197.1n {vdd}  321.8n {vdd}
+ 322.1n 0  1196.8n 0  1197.1n {vdd}  1321.8n {vdd}
+ 1322.1n 0)
vtrack1 track1_s 0 pwl(
+ 0n {vdd}  196.8n {vdd}  197.1n 0  946.8n 0
+ 947.1n {vdd}  1196.8n {vdd}  1197.1n 0)
vrun2   run2_s 0 pwl(
+ 0n 0  260.55n 0  260.85n {vdd}  1010.55n {vdd}
+ 1010.85n 0  1260.55n 0  1260.85n {vdd}  1385.55n {vdd}
+ 1385.85n 0)
vtrack2 track2_s 0 pwl(
+ 0n {vdd}  260.55n {vdd}  260.85n 0  1010.55n 0
+ 1010.85n {vdd}  1260.55n {vdd}  1260.85n 0)

rrun1    run1_s    run1    1k
rhold1   hold1_s   hold1   1k
rtrack1  track1_s  track1  1k
rrun2    run2_s    run2    1k
rtrack2  track2_s  track2  1k

* ------------------------------------------------------------------------------
* Residue
* ------------------------------------------------------------------------------

* OTA outputs around 0.8 V, one residue a half period, changed 10 ns into it
voutp   outp_s 0 pwl(
+ 0n 0.9500  81.5n 0.9500  82.5n 0.8000  145.25n 0.8000
+ 146.25n 0.6500  206.5n 0.6500  207.5n 0.8765  270.25n 0.8765
+ 271.25n 1.0500  331.5n 1.0500  332.5n 0.7235  395.25n 0.7235
+ 396.25n 0.5500  456.5n 0.5500  457.5n 0.8735  520.25n 0.8735
+ 521.25n 0.9000  581.5n 0.9000  582.5n 0.9250  645.25n 0.9250
+ 646.25n 0.7500  706.5n 0.7500  707.5n 0.7000  770.25n 0.7000
+ 771.25n 0.6750  831.5n 0.6750  832.5n 0.8250  895.25n 0.8250
+ 896.25n 0.8755  956.5n 0.8755  957.5n 0.6000  1020.25n 0.6000
+ 1021.25n 1.0000  1081.5n 1.0000  1082.5n 0.6000  1145.25n 0.6000
+ 1146.25n 0.7245  1206.5n 0.7245  1207.5n 1.1000  1270.25n 1.1000
+ 1271.25n 0.8000  1331.5n 0.8000  1332.5n 0.5000)
voutn   outn_s 0 pwl(
+ 0n 0.6500  81.5n 0.6500  82.5n 0.8000  145.25n 0.8000
+ 146.25n 0.9500  206.5n 0.9500  207.5n 0.7235  270.25n 0.7235
+ 271.25n 0.5500  331.5n 0.5500  332.5n 0.8765  395.25n 0.8765
+ 396.25n 1.0500  456.5n 1.0500  457.5n 0.7265  520.25n 0.7265
+ 521.25n 0.7000  581.5n 0.7000  582.5n 0.6750  645.25n 0.6750
+ 646.25n 0.8500  706.5n 0.8500  707.5n 0.9000  770.25n 0.9000
+ 771.25n 0.9250  831.5n 0.9250  832.5n 0.7750  895.25n 0.7750
+ 896.25n 0.7245  956.5n 0.7245  957.5n 1.0000  1020.25n 1.0000
+ 1021.25n 0.6000  1081.5n 0.6000  1082.5n 1.0000  1145.25n 1.0000
+ 1146.25n 0.8755  1206.5n 0.8755  1207.5n 0.5000  1270.25n 0.5000
+ 1271.25n 0.8000  1331.5n 0.8000  1332.5n 1.1000)

routp  outp_s  outp  1k
coutp  outp    0     1.5p
routn  outn_s  outn  1k
coutn  outn    0     1.5p

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xclk  clk run1 hold1 track1 run2 track2 qhi qlo
+     p1 p1b p2 p2b rst rstb rsti strobe dec_hi dec_lo trk trkb
+     top_a conn_a so_a sob_a fo_a fob_a rhi_a rhib_a rlo_a rlob_a rz_a rzb_a
+     top_b conn_b so_b sob_b fo_b fob_b rhi_b rhib_b rlo_b rlob_b rz_b rzb_b
+     vddd 0 clock_gen

xchi  outp outn vthp vthn strobe qhi vdda 0 comparator
xclo  outn outp vthp vthn strobe qlo vdda 0 comparator

xlad  vrefp vrefn vthp vcm vthn 0 ref_ladder

* ------------------------------------------------------------------------------
* Switch loads
* ------------------------------------------------------------------------------

* Switches that the lines drive in the stage. Their analog pins all sit on
* fix at 0.8 V, which gives each gate its channel charge with no current
* through a switch, and vddf keeps their supply current out of the power figures.
vfix   fix_s   0     0.8
rfix   fix_s   fix   50

xpath_a fix fix fix fix fix fix fix fix fix fix fix fix fix
+       top_a conn_a so_a sob_a fo_a fob_a trk trkb rhi_a rhib_a rlo_a rlob_a rz_a rzb_a
+       vddf 0 path_switches
xpath_b fix fix fix fix fix fix fix fix fix fix fix fix fix
+       top_b conn_b so_b sob_b fo_b fob_b trk trkb rhi_b rhib_b rlo_b rlob_b rz_b rzb_b
+       vddf 0 path_switches

xboot_ap fix fix trk trkb vddf 0 bootstrap_switch
xboot_an fix fix trk trkb vddf 0 bootstrap_switch
xboot_bp fix fix trk trkb vddf 0 bootstrap_switch
xboot_bn fix fix trk trkb vddf 0 bootstrap_switch

xcmfb  fix fix fix p1 p1b p2 p2b fix fix vddf 0 cmfb

* OTA reset switch gates (ota_core xrson, xrsop, xrsip and xrsin)
cg_rst    rst     0  5f
cg_rstb   rstb    0  15f
cg_rsti   rsti    0  16f

* controller input and its route, an upper estimate until the controller is placed
cl_dec_hi dec_hi  0  200f
cl_dec_lo dec_lo  0  200f

* clock_gen to the stage, about 150 um a line
cw_p1     p1      0  15f
cw_p1b    p1b     0  15f
cw_p2     p2      0  15f
cw_p2b    p2b     0  15f
cw_rst    rst     0  15f
cw_rstb   rstb    0  15f
cw_rsti   rsti    0  15f
cw_strobe strobe  0  15f
cw_trk    trk     0  15f
cw_trkb   trkb    0  15f
cw_top_a  top_a   0  15f
cw_conn_a conn_a  0  15f
cw_so_a   so_a    0  15f
cw_sob_a  sob_a   0  15f
cw_fo_a   fo_a    0  15f
cw_fob_a  fob_a   0  15f
cw_rhi_a  rhi_a   0  15f
cw_rhib_a rhib_a  0  15f
cw_rlo_a  rlo_a   0  15f
cw_rlob_a rlob_a  0  15f
cw_rz_a   rz_a    0  15f
cw_rzb_a  rzb_a   0  15f
cw_top_b  top_b   0  15f
cw_conn_b conn_b  0  15f
cw_so_b   so_b    0  15f
cw_sob_b  sob_b   0  15f
cw_fo_b   fo_b    0  15f
cw_fob_b  fob_b   0  15f
cw_rhi_b  rhi_b   0  15f
cw_rhib_b rhib_b  0  15f
cw_rlo_b  rlo_b   0  15f
cw_rlob_b rlob_b  0  15f
cw_rz_b   rz_b    0  15f
cw_rzb_b  rzb_b   0  15f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save v(clk) v(qhi) v(qlo) v(xclk.dh) v(xclk.dl) i(vsupd) i(vsupa) v(outp_s) v(outn_s)
save v(p1) v(p1b) v(p2) v(p2b) v(rst) v(rstb) v(rsti) v(strobe) v(dec_hi) v(dec_lo) v(trk) v(trkb)
save v(top_a) v(conn_a) v(so_a) v(sob_a) v(fo_a) v(fob_a) v(rhi_a) v(rhib_a) v(rlo_a) v(rlob_a) v(rz_a) v(rzb_a)
save v(top_b) v(conn_b) v(so_b) v(sob_b) v(fo_b) v(fob_b) v(rhi_b) v(rhib_b) v(rlo_b) v(rlob_b) v(rz_b) v(rzb_b)
tran 10p 1395n 0 1n
linearize

let vs    = @vsupd[dc]
let h     = vs/2
let dt    = 10p
let t0    = 10.25n
let per   = 125n
let thigh = 61.25n

* power over the eight periods of the frame (h0 to h15)
let ia = floor(260.25n/dt)
let ib = floor(1260.25n/dt)
let power = abs(mean(i(vsupd)[ia,ib]))*vs*1e3
let power_cmp = abs(mean(i(vsupa)[ia,ib]))*vs*1e6

* Level vectors. Every time below is an integral of one of them over a window
* that holds a single edge, so no measurement can fail, and a missing edge
* shows up as a figure far out of range.
let residue = v(outp_s) - v(outn_s)
let p1on    = v(p1) gt h
let p2on    = v(p2) gt h
let gapon   = (v(p1) lt h)*(v(p2) lt h)
let winab   = (v(conn_a) gt h)*(v(top_b) gt h)
let winba   = (v(conn_b) gt h)*(v(top_a) gt h)
let leadab  = (v(conn_a) gt h)*(v(top_b) lt h)
let leadba  = (v(conn_b) gt h)*(v(top_a) lt h)
let qhion   = v(qhi) gt h
let qloon   = v(qlo) gt h
let dhon    = v(xclk.dh) gt h
let dlon    = v(xclk.dl) gt h
let on_hi   = v(dec_hi) gt h
let on_lo   = v(dec_lo) gt h

let gap_min = 1
let gap_max = 0
let window = 1
let early_min = 1
let early_max = 0
let decide = 0
let margin = 1
let c2d_min = 1
let c2d_max = 0
let changes = 0
let errors = 0
let phase_errors = 0

* ------------------------------------------------------------------------------
* Edge j opens half period j, and its gap decides on the residue before it
* ------------------------------------------------------------------------------

let j = 1
while j lt 22
  let odd  = j - 2*floor(j/2)
  let ej   = t0 + floor(j/2)*per + odd*thigh
  let enx  = t0 + floor((j+1)/2)*per + (1 - odd)*thigh
  let hj   = j + 12 - 16*floor((j + 12)/16)
  let r    = residue[floor((ej - 2n)/dt)]

  * gap after the edge
  let ia = floor((ej - 5n)/dt)
  let ib = floor((ej + 10n)/dt)
  let gj = mean(gapon[ia,ib])*(ib - ia + 1)*dt
  if gj lt gap_min
    let gap_min = gj
  end
  if gj gt gap_max
    let gap_max = gj
  end

  * fall of the ending phase and rise of the next one
  let ic = floor((ej + 5n)/dt)
  if odd
    let tpf = ej - 5n + mean(p1on[ia,ic])*(ic - ia + 1)*dt
    let tpr = ej + 10n - mean(p2on[ia,ib])*(ib - ia + 1)*dt
  else
    let tpf = ej - 5n + mean(p2on[ia,ic])*(ic - ia + 1)*dt
    let tpr = ej + 10n - mean(p1on[ia,ib])*(ib - ia + 1)*dt
  end

  * comparator, SR latch and decision latch, for residues 50 mV clear of a threshold
  if abs(abs(r) - 0.15) ge 0.05
    if abs(r) gt 0.15
      let i1 = floor(tpf/dt)
      let i2 = floor(tpr/dt)
      if r gt 0
        let tq = tpr - mean(qhion[i1,i2])*(i2 - i1 + 1)*dt
        let i1 = floor(tq/dt)
        let td = tpr - mean(dhon[i1,i2])*(i2 - i1 + 1)*dt
      else
        let tq = tpr - mean(qloon[i1,i2])*(i2 - i1 + 1)*dt
        let i1 = floor(tq/dt)
        let td = tpr - mean(dlon[i1,i2])*(i2 - i1 + 1)*dt
      end
      if td - tpf gt decide
        let decide = td - tpf
      end
      if gj - td + tpf lt margin
        let margin = gj - td + tpf
      end
    end
  end

  * Amplify window, from the phase start to the early fall of the sampling
  * path, and the lead of that fall on the amplifying path's own fall
  let iw1 = floor((ej - 3n)/dt)
  let iw2 = floor((enx + 3n)/dt)
  if (hj ge 1) and (hj le 11)
    if odd
      let wj = mean(winba[iw1,iw2])*(iw2 - iw1 + 1)*dt
    else
      let wj = mean(winab[iw1,iw2])*(iw2 - iw1 + 1)*dt
    end
    if wj lt window
      let window = wj
    end
    let il1 = floor((ej + 10n)/dt)
    let il2 = floor((enx + 5n)/dt)
    if odd
      let lj = mean(leadba[il1,il2])*(il2 - il1 + 1)*dt
    else
      let lj = mean(leadab[il1,il2])*(il2 - il1 + 1)*dt
    end
    if lj lt early_min
      let early_min = lj
    end
    if lj gt early_max
      let early_max = lj
    end
  end

  * Decision pins before the edge and at the end of the half period. A pin
  * that changes is timed from the edge by the time it still shows its old level.
  let k0 = floor((ej - 1n)/dt)
  let k1 = floor((enx - 1n)/dt)
  let ie = floor(ej/dt)
  let iz = floor((ej + 15n)/dt)
  foreach pin hi lo
    let on = on_$pin
    let new_$pin = on[k1]
    if on[k1] ne on[k0]
      let tc = mean(abs(on[ie,iz] - on[k1]))*(iz - ie + 1)*dt
      let changes = changes + 1
      if tc lt c2d_min
        let c2d_min = tc
      end
      if tc gt c2d_max
        let c2d_max = tc
      end
    end
  end

  * decision check: 0 or the near side within 15 mV of a threshold
  if r gt 0.165
    let good = new_hi and not new_lo
  else
    if r gt 0.135
      let good = not new_lo
    else
      if r gt -0.135
        let good = not new_hi and not new_lo
      else
        if r gt -0.165
          let good = not new_hi
        else
          let good = new_lo and not new_hi
        end
      end
    end
  end
  let errors = errors + 1 - good

  * switch lines in mid half period against the frame
  let ph1 = 1 - odd
  let ph2 = odd
  let run1 = ph1*(hj ge 2)*(hj le 10)
  let hold1 = ph1*(hj eq 0)
  let track1 = ph1*(hj ge 12)
  let run2 = ph2*(hj le 11)
  let track2 = ph2*(hj ge 12)
  let e_p1 = ph1
  let e_p2 = ph2
  let e_trk = track1 + track2
  let e_rst = e_trk
  let e_top_a = track1 + track2 + run2
  let e_top_b = track1 + track2 + run1
  let e_conn_a = run1 + hold1
  let e_conn_b = run2
  let e_so_a = hold1 + run2
  let e_so_b = run1
  let e_fo_a = run1 + hold1 + run2
  let e_fo_b = run1 + run2
  let e_rhi_a = run1*new_hi
  let e_rlo_a = run1*new_lo
  let e_rz_a = run1*(1 - new_hi)*(1 - new_lo)
  let e_rhi_b = run2*new_hi
  let e_rlo_b = run2*new_lo
  let e_rz_b = run2*(1 - new_hi)*(1 - new_lo)
  let e_p1b = 1 - e_p1
  let e_p2b = 1 - e_p2
  let e_trkb = 1 - e_trk
  let e_rstb = 1 - e_rst
  let e_sob_a = 1 - e_so_a
  let e_fob_a = 1 - e_fo_a
  let e_rhib_a = 1 - e_rhi_a
  let e_rlob_a = 1 - e_rlo_a
  let e_rzb_a = 1 - e_rz_a
  let e_sob_b = 1 - e_so_b
  let e_fob_b = 1 - e_fo_b
  let e_rhib_b = 1 - e_rhi_b
  let e_rlob_b = 1 - e_rlo_b
  let e_rzb_b = 1 - e_rz_b
  let km = floor((ej + 30n)/dt)
  foreach n p1 p1b p2 p2b trk trkb rst rstb top_a conn_a so_a sob_a fo_a fob_a rhi_a rhib_a rlo_a rlob_a rz_a rzb_a top_b conn_b so_b sob_b fo_b fob_b rhi_b rhib_b rlo_b rlob_b rz_b rzb_b
    let phase_errors = phase_errors + abs((v($n)[km] gt h) - e_$n)
  end

  let j = j + 1
end

* ------------------------------------------------------------------------------
* Tracking without gaps
* ------------------------------------------------------------------------------

* trk, rst and rsti stay high and trkb low from the h12 late rise, at most
* 7 ns after the edge at the slow corners, to the end of h15, through the
* three gaps inside tracking
let ia = floor((t0 + 10n)/dt)
let ib = floor((t0 + 2*per - 1n)/dt)
let track_breaks = 0
foreach n trk rst rsti
  if vecmin(v($n)[ia,ib]) lt h
    let track_breaks = track_breaks + 1
  end
end
foreach n trkb rstb
  if vecmax(v($n)[ia,ib]) gt h
    let track_breaks = track_breaks + 1
  end
end
let phase_errors = phase_errors + track_breaks

* ------------------------------------------------------------------------------
* Driver edges, 10% to 90%
* ------------------------------------------------------------------------------

* p1 and fo_a rise at h0 (260.25 ns), p1 falls at h1 and fo_a at h12
let lo10 = 0.1*vs
let hi90 = 0.9*vs
let p1mid  = (v(p1) gt lo10)*(v(p1) lt hi90)
let foamid = (v(fo_a) gt lo10)*(v(fo_a) lt hi90)
let edges = vector(4)
let ia = floor(258n/dt)
let ib = floor(268n/dt)
let edges[0] = mean(p1mid[ia,ib])*(ib - ia + 1)*dt
let edges[1] = mean(foamid[ia,ib])*(ib - ia + 1)*dt
let ia = floor(319n/dt)
let ib = floor(329n/dt)
let edges[2] = mean(p1mid[ia,ib])*(ib - ia + 1)*dt
let ia = floor(1008n/dt)
let ib = floor(1018n/dt)
let edges[3] = mean(foamid[ia,ib])*(ib - ia + 1)*dt
let edge = vecmax(edges)
if vecmin(edges) eq 0
  let edge = 1
end

* no pin change at all must not pass
if changes eq 0
  let c2d_min = 1
  let c2d_max = 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let gap_min_ns = gap_min*1e9
let gap_max_ns = gap_max*1e9
let window_ns = window*1e9
let clk_to_dec_min_ns = c2d_min*1e9
let clk_to_dec_max_ns = c2d_max*1e9
let early_min_ns = early_min*1e9
let early_max_ns = early_max*1e9
let decide_ns = decide*1e9
let decide_margin_ns = margin*1e9
let edge_ns = edge*1e9
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "window_ns = $&window_ns"
echo "early_min_ns = $&early_min_ns"
echo "early_max_ns = $&early_max_ns"
echo "clk_to_dec_min_ns = $&clk_to_dec_min_ns"
echo "clk_to_dec_max_ns = $&clk_to_dec_max_ns"
echo "decide_ns = $&decide_ns"
echo "decide_margin_ns = $&decide_margin_ns"
echo "edge_ns = $&edge_ns"
echo "errors = $&errors"
echo "track_breaks = $&track_breaks"
echo "phase_errors = $&phase_errors"
echo "power_mw = $&power"
echo "comparator_power_uw = $&power_cmp"

* CPU seconds of this ngspice process. ngspice expands every $ in a line
* itself, so the shell's PPID is reached through a variable.
set dol = "$"
shell ps --no-headers -o cputimes -p $dol{PPID} | xargs echo cpu_s =
.endc

.end
