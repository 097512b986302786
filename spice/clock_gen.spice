* ==============================================================================
* clock_gen.spice: non-overlapping phases, enables, decisions and drivers
* ==============================================================================

.subckt clock_gen clk run1 hold1 track1 run2 track2 qhi qlo
+                 p1 p1b p2 p2b rst rstb rsti strobe dec_hi dec_lo trk trkb
+                 top_a conn_a so_a sob_a fo_a fob_a rhi_a rhib_a rlo_a rlob_a rz_a rzb_a
+                 top_b conn_b so_b sob_b fo_b fob_b rhi_b rhib_b rlo_b rlob_b rz_b rzb_b
+                 vddd vssd

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------

xck1      clk     ckb     vddd    vssd    clock_gen_inv
xck2      ckb     ck      vddd    vssd    clock_gen_inv wn=1 wp=2

* ------------------------------------------------------------------------------
* Non-overlapping phases
* ------------------------------------------------------------------------------

* The early phases are the NOR outputs. Each late phase follows its early
* phase through a short delay line and holds the other NOR low through a
* longer one, which sets the gap.
xnr1      ckb     f2      a1      vddd    vssd    clock_gen_nor2
xnr2      ck      f1      a2      vddd    vssd    clock_gen_nor2

* early phases
xe1a      a1      e1n     vddd    vssd    clock_gen_inv
xe1b      e1n     e1      vddd    vssd    clock_gen_inv wn=1 wp=2
xe2a      a2      e2n     vddd    vssd    clock_gen_inv
xe2b      e2n     e2      vddd    vssd    clock_gen_inv wn=1 wp=2

* late phases, early delay
xd1a      a1      l1a     vddd    vssd    clock_gen_slow l=0.7
xd1b      l1a     l1b     vddd    vssd    clock_gen_slow l=0.7
xd1c      l1b     l1c     vddd    vssd    clock_gen_inv wn=1 wp=2
xd1d      l1c     p1i     vddd    vssd    clock_gen_inv wn=4 wp=8
xd1e      p1i     p1ib    vddd    vssd    clock_gen_inv wn=3 wp=6

xd2a      a2      l2a     vddd    vssd    clock_gen_slow l=0.7
xd2b      l2a     l2b     vddd    vssd    clock_gen_slow l=0.7
xd2c      l2b     l2c     vddd    vssd    clock_gen_inv wn=1 wp=2
xd2d      l2c     p2i     vddd    vssd    clock_gen_inv wn=4 wp=8
xd2e      p2i     p2ib    vddd    vssd    clock_gen_inv wn=3 wp=6

* Mid phases, from the first tap of each delay line. A sampling path's bottom
* plates open on them, after its top plates and before the amplifying path lets
* go of the OTA, which drifts once its loop is open.
xm1       l1a     m1      vddd    vssd    clock_gen_inv
xm2       l2a     m2      vddd    vssd    clock_gen_inv

* feedback lines
xf1a      p1i     m1a     vddd    vssd    clock_gen_slow l=0.85
xf1b      m1a     m1b     vddd    vssd    clock_gen_slow l=0.85
xf1c      m1b     m1c     vddd    vssd    clock_gen_slow l=0.85
xf1d      m1c     m1d     vddd    vssd    clock_gen_slow l=0.85
xf1e      m1d     m1e     vddd    vssd    clock_gen_inv
xf1f      m1e     f1      vddd    vssd    clock_gen_inv

xf2a      p2i     m2a     vddd    vssd    clock_gen_slow l=0.85
xf2b      m2a     m2b     vddd    vssd    clock_gen_slow l=0.85
xf2c      m2b     m2c     vddd    vssd    clock_gen_slow l=0.85
xf2d      m2c     m2d     vddd    vssd    clock_gen_slow l=0.85
xf2e      m2d     m2e     vddd    vssd    clock_gen_inv
xf2f      m2e     f2      vddd    vssd    clock_gen_inv

* ------------------------------------------------------------------------------
* Comparator strobe
* ------------------------------------------------------------------------------

* gn is high in the gap and eg between the early phases. The strobe rises with
* eg, so the comparators sample the OTA output while the amplifying path still
* closes the loop; once the late phase falls, the opening switches kick the
* output common mode by up to 0.15 V. It falls about 1 ns after gn, which holds
* the comparator outputs while the decision latches close.
xgap      p1i     p2i     gn      vddd    vssd    clock_gen_nor2 wn=1 wp=4
xgapb     gn      gnb     vddd    vssd    clock_gen_inv wn=1 wp=2
xeg       e1      e2      eg      vddd    vssd    clock_gen_nor2 wn=1 wp=4
xegn      eg      gn      egn     vddd    vssd    clock_gen_nor2 wn=1 wp=4
xego      egn     ego     vddd    vssd    clock_gen_inv wn=1 wp=2
xsda      gnb     sda     vddd    vssd    clock_gen_slow
xsdb      sda     sdb     vddd    vssd    clock_gen_slow
xsdc      sdb     gd      vddd    vssd    clock_gen_inv
xstn      ego     gd      stn     vddd    vssd    clock_gen_nor2 wn=1 wp=4

* ------------------------------------------------------------------------------
* Enable latches
* ------------------------------------------------------------------------------

* phi1 enables
xlr1      run1    p2i     p2ib    r1      r1b     vddd    vssd    clock_gen_latch
xlh1      hold1   p2i     p2ib    h1      h1b     vddd    vssd    clock_gen_latch
xlt1      track1  p2i     p2ib    t1      t1b     vddd    vssd    clock_gen_latch

* phi2 enables
xlr2      run2    p1i     p1ib    r2      r2b     vddd    vssd    clock_gen_latch
xlt2      track2  p1i     p1ib    t2      t2b     vddd    vssd    clock_gen_latch

* merged enables
xrh1      r1b     h1b     rh1     vddd    vssd    clock_gen_nand2
xtr1      r1b     t1b     tr1     vddd    vssd    clock_gen_nand2
xtr2      r2b     t2b     tr2     vddd    vssd    clock_gen_nand2

* ------------------------------------------------------------------------------
* Decision latches
* ------------------------------------------------------------------------------

* Open in the gap only. The comparator outputs read 0 until they resolve, so
* a comparator that is still undecided when the next phase starts freezes 0.
xldh      qhi     gn      gnb     dh      dhb     vddd    vssd    clock_gen_latch
xldl      qlo     gn      gnb     dl      dlb     vddd    vssd    clock_gen_latch
xnz       dh      dl      nz      vddd    vssd    clock_gen_nor2

* The pins take the frozen decision at the start of the phase and hold it
* through the next gap, so they change once, one gap after each clock edge.
xlph      dh      gnb     gn      ph      phb     vddd    vssd    clock_gen_latch
xlpl      dl      gnb     gn      pl      plb     vddd    vssd    clock_gen_latch

* ------------------------------------------------------------------------------
* Switch phase logic
* ------------------------------------------------------------------------------

* amplify terms
xam2      p2i     r2      am2n    vddd    vssd    clock_gen_nand2

* Tracking. The bridge t1·t2 holds tracking through the gaps inside h12 to
* h15, so the bootstrapped switches and the OTA reset stay closed from the
* start of h12 to the end of h15. t1 falls early in h15, so the sample still
* closes with p2i.
xtk1      p1i     t1      tk1n    vddd    vssd    clock_gen_nand2
xtk2      p2i     t2      tk2n    vddd    vssd    clock_gen_nand2
xtkt      t1      t2      tktn    vddd    vssd    clock_gen_nand2
xtk       tk1n    tk2n    tktn    tk      vddd    vssd    clock_gen_nand3

* top plates, on the early phases, bridged like tracking
xta1      e1      t1      ta1n    vddd    vssd    clock_gen_nand2
xta2      e2      tr2     ta2n    vddd    vssd    clock_gen_nand2
xta       ta1n    ta2n    tktn    ta      vddd    vssd    clock_gen_nand3
xtb1      e1      tr1     tb1n    vddd    vssd    clock_gen_nand2
xtb2      e2      t2      tb2n    vddd    vssd    clock_gen_nand2
xtb       tb1n    tb2n    tktn    tb      vddd    vssd    clock_gen_nand3

* sampling terms, on the mid phases
xsm1      m1      r1      sm1n    vddd    vssd    clock_gen_nand2
xsm2      m2      r2      sm2n    vddd    vssd    clock_gen_nand2

* summing node and output switches
xcna      p1i     rh1     cnan    vddd    vssd    clock_gen_nand2
xsa1      p1i     h1      sa1n    vddd    vssd    clock_gen_nand2
xsa       sa1n    sm2n    sa      vddd    vssd    clock_gen_nand2
xfa       cnan    sm2n    fa      vddd    vssd    clock_gen_nand2
xfb       sm1n    am2n    fb      vddd    vssd    clock_gen_nand2

* summing nodes to vrefn while tracking and from the late fall to the next early rise
xrg       gn      eg      rgn     vddd    vssd    clock_gen_nand2
xtkb      tk      tkb     vddd    vssd    clock_gen_inv
xri       tkb     rgn     ri      vddd    vssd    clock_gen_nand2

* reference selects
xhia      p1i     r1      dh      hian    vddd    vssd    clock_gen_nand3
xloa      p1i     r1      dl      loan    vddd    vssd    clock_gen_nand3
xrza      p1i     r1      nz      rzan    vddd    vssd    clock_gen_nand3
xhib      p2i     r2      dh      hibn    vddd    vssd    clock_gen_nand3
xlob      p2i     r2      dl      lobn    vddd    vssd    clock_gen_nand3
xrzb      p2i     r2      nz      rzbn    vddd    vssd    clock_gen_nand3

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------

* Every line is three or four gates after p1i/p2i (or e1/e2), so the lines of
* one phase switch within about one gate delay of each other.

* phases for the CMFB
xo_p1     p1ib    p1      vddd    vssd    clock_gen_buf3
xo_p1b    p1ib    p1b     vddd    vssd    clock_gen_buf2
xo_p2     p2ib    p2      vddd    vssd    clock_gen_buf3
xo_p2b    p2ib    p2b     vddd    vssd    clock_gen_buf2

* tracking and OTA reset
xo_trk    tk      trk     vddd    vssd    clock_gen_buf2
xo_trkb   tk      trkb    vddd    vssd    clock_gen_buf3
xo_rst    tk      rst     vddd    vssd    clock_gen_buf2
xo_rstb   tk      rstb    vddd    vssd    clock_gen_buf3
xo_rsti   ri      rsti    vddd    vssd    clock_gen_buf2

* strobe and decision pins
xo_strobe stn     strobe  vddd    vssd    clock_gen_buf3
xo_dec_hi ph      dec_hi  vddd    vssd    clock_gen_buf2
xo_dec_lo pl      dec_lo  vddd    vssd    clock_gen_buf2

* path A
xo_top_a  ta      top_a   vddd    vssd    clock_gen_buf2
xo_conn_a cnan    conn_a  vddd    vssd    clock_gen_buf3
xo_so_a   sa      so_a    vddd    vssd    clock_gen_buf2
xo_sob_a  sa      sob_a   vddd    vssd    clock_gen_buf3
xo_fo_a   fa      fo_a    vddd    vssd    clock_gen_buf2
xo_fob_a  fa      fob_a   vddd    vssd    clock_gen_buf3
xo_rhi_a  hian    rhi_a   vddd    vssd    clock_gen_buf3
xo_rhib_a hian    rhib_a  vddd    vssd    clock_gen_buf2
xo_rlo_a  loan    rlo_a   vddd    vssd    clock_gen_buf3
xo_rlob_a loan    rlob_a  vddd    vssd    clock_gen_buf2
xo_rz_a   rzan    rz_a    vddd    vssd    clock_gen_buf3
xo_rzb_a  rzan    rzb_a   vddd    vssd    clock_gen_buf2

* path B
xo_top_b  tb      top_b   vddd    vssd    clock_gen_buf2
xo_conn_b am2n    conn_b  vddd    vssd    clock_gen_buf3
xo_so_b   sm1n    so_b    vddd    vssd    clock_gen_buf3
xo_sob_b  sm1n    sob_b   vddd    vssd    clock_gen_buf2
xo_fo_b   fb      fo_b    vddd    vssd    clock_gen_buf2
xo_fob_b  fb      fob_b   vddd    vssd    clock_gen_buf3
xo_rhi_b  hibn    rhi_b   vddd    vssd    clock_gen_buf3
xo_rhib_b hibn    rhib_b  vddd    vssd    clock_gen_buf2
xo_rlo_b  lobn    rlo_b   vddd    vssd    clock_gen_buf3
xo_rlob_b lobn    rlob_b  vddd    vssd    clock_gen_buf2
xo_rz_b   rzbn    rz_b    vddd    vssd    clock_gen_buf3
xo_rzb_b  rzbn    rzb_b   vddd    vssd    clock_gen_buf2

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwp1i   p1i   vssd  20f
cwp2i   p2i   vssd  20f
cwe1    e1    vssd  10f
cwe2    e2    vssd  10f
cwgn    gn    vssd  10f
cwgnb   gnb   vssd  5f
cwr1    r1    vssd  5f
cwh1    h1    vssd  5f
cwt1    t1    vssd  5f
cwr2    r2    vssd  5f
cwt2    t2    vssd  5f
cwdh    dh    vssd  5f
cwdl    dl    vssd  5f
cwam2n  am2n  vssd  5f

.ends clock_gen

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

* inverter
.subckt clock_gen_inv a y vdd vss wn=0.42 wp=0.84
xp    y     a     vdd   vdd   sky130_fd_pr__pfet_01v8    w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn    y     a     vss   vss   sky130_fd_pr__nfet_01v8    w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends clock_gen_inv

* Delay element, whose long channels set the delay. Two at L 0.7 make the
* early lead and four at L 0.85 most of the gap.
.subckt clock_gen_slow a y vdd vss l=1
xp    y     a     vdd   vdd   sky130_fd_pr__pfet_01v8    w=1    l={l} ad=0.29   as=0.29   pd=2.58   ps=2.58
xn    y     a     vss   vss   sky130_fd_pr__nfet_01v8    w=0.5  l={l} ad=0.145  as=0.145  pd=1.58   ps=1.58
.ends clock_gen_slow

.subckt clock_gen_nand2 a b y vdd vss
xpa   y     a     vdd   vdd   sky130_fd_pr__pfet_01v8    w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xpb   y     b     vdd   vdd   sky130_fd_pr__pfet_01v8    w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xna   y     a     n1    vss   sky130_fd_pr__nfet_01v8    w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xnb   n1    b     vss   vss   sky130_fd_pr__nfet_01v8    w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends clock_gen_nand2

* three-high stack at 1.5 um to match the NAND2 pull-down
.subckt clock_gen_nand3 a b c y vdd vss
xpa   y     a     vdd   vdd   sky130_fd_pr__pfet_01v8    w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xpb   y     b     vdd   vdd   sky130_fd_pr__pfet_01v8    w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xpc   y     c     vdd   vdd   sky130_fd_pr__pfet_01v8    w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xna   y     a     n1    vss   sky130_fd_pr__nfet_01v8    w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
xnb   n1    b     n2    vss   sky130_fd_pr__nfet_01v8    w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
xnc   n2    c     vss   vss   sky130_fd_pr__nfet_01v8    w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
.ends clock_gen_nand3

* series PMOS at four times the NMOS for about equal edges
.subckt clock_gen_nor2 a b y vdd vss wn=0.5 wp=2
xpa   n1    a     vdd   vdd   sky130_fd_pr__pfet_01v8    w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb   y     b     n1    vdd   sky130_fd_pr__pfet_01v8    w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna   y     a     vss   vss   sky130_fd_pr__nfet_01v8    w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb   y     b     vss   vss   sky130_fd_pr__nfet_01v8    w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends clock_gen_nor2

* latch, transparent while en is high
.subckt clock_gen_latch d en enb q qb vdd vss
* input
xpi1  i1    d     vdd   vdd   sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xpi2  m     enb   i1    vdd   sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xni2  m     en    i2    vss   sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xni1  i2    d     vss   vss   sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
* keeper at half the input width, so the input always wins
xpk1  k1    q     vdd   vdd   sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpk2  m     en    k1    vdd   sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xnk2  m     enb   k2    vss   sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xnk1  k2    q     vss   vss   sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* outputs
xpq   q     m     vdd   vdd   sky130_fd_pr__pfet_01v8    w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xnq   q     m     vss   vss   sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xpb   qb    q     vdd   vdd   sky130_fd_pr__pfet_01v8    w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xnb   qb    q     vss   vss   sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
.ends clock_gen_latch

* ------------------------------------------------------------------------------
* Line drivers
* ------------------------------------------------------------------------------

* Sized for 300 fF of switch gates with edges under 0.3 ns at ss_cold. An FO4
* delay of 93 ps (delay_ss_cold) puts a 1/2 um inverter near 5 kohm, so the
* last stage is 12/30 um (about 0.45 kohm) in four copies. Each stage drives
* about four times its own input.
.subckt clock_gen_buf2 a y vdd vss
xp1   n1    a     vdd   vdd   sky130_fd_pr__pfet_01v8    w=7.5  l=0.15 ad=2.175  as=2.175  pd=15.58  ps=15.58
xn1   n1    a     vss   vss   sky130_fd_pr__nfet_01v8    w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
xp2   y     n1    vdd   vdd   sky130_fd_pr__pfet_01v8    w=7.5  l=0.15 ad=2.175  as=2.175  pd=15.58  ps=15.58 m=4
xn2   y     n1    vss   vss   sky130_fd_pr__nfet_01v8    w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58 m=4
.ends clock_gen_buf2

.subckt clock_gen_buf3 a y vdd vss
xp0   n0    a     vdd   vdd   sky130_fd_pr__pfet_01v8    w=1.9  l=0.15 ad=0.551  as=0.551  pd=4.38   ps=4.38
xn0   n0    a     vss   vss   sky130_fd_pr__nfet_01v8    w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08   ps=2.08
xp1   n1    n0    vdd   vdd   sky130_fd_pr__pfet_01v8    w=7.5  l=0.15 ad=2.175  as=2.175  pd=15.58  ps=15.58
xn1   n1    n0    vss   vss   sky130_fd_pr__nfet_01v8    w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
xp2   y     n1    vdd   vdd   sky130_fd_pr__pfet_01v8    w=7.5  l=0.15 ad=2.175  as=2.175  pd=15.58  ps=15.58 m=4
xn2   y     n1    vss   vss   sky130_fd_pr__nfet_01v8    w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58 m=4
.ends clock_gen_buf3
