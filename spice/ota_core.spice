* ==============================================================================
* ota_core.spice: gain-boosted folded-cascode OTA core
* ==============================================================================

.subckt ota_core inp inn outp outn rst rstb rsti ctl
+                nfold_p nfold_n ngate_p ngate_n pfold_p pfold_n pgate_p pgate_n
+                vrefn vbp vbn vdda vssa

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------

* tail: 220 uA, gm/ID 14, L 0.5 (gmid_pfet_01v8_tt), vbp density; 220 uA into 2 pF for slew
xtail   tail vbp vdda vdda           sky130_fd_pr__pfet_01v8       w=265    l=0.5   nf=53  ad=39.15   as=39.15   pd=285.7   ps=285.7
* pair: 110 uA each, gm/ID 13, L 0.35, fT 1.5 GHz (gmid_pfet_01v8_lvt_tt); bulk on tail removes body effect
xinp    nfold_n inp tail tail        sky130_fd_pr__pfet_01v8_lvt   w=160    l=0.35  nf=32  ad=23.93   as=23.93   pd=174.6   ps=174.6
xinn    nfold_p inn tail tail        sky130_fd_pr__pfet_01v8_lvt   w=160    l=0.35  nf=32  ad=23.93   as=23.93   pd=174.6   ps=174.6

* ------------------------------------------------------------------------------
* NMOS folding branch
* ------------------------------------------------------------------------------

* sinks: 220 uA, equal to the tail so that neither cascode turns off in a slew; gm/ID 16, L 0.5, VDS 0.25 V (gmid_nfet_01v8_ss_cold)
xsinkp  nfold_p vbn vssa vssa        sky130_fd_pr__nfet_01v8       w=105    l=0.5   nf=21  ad=15.95   as=15.95   pd=116.4   ps=116.4
xsinkn  nfold_n vbn vssa vssa        sky130_fd_pr__nfet_01v8       w=105    l=0.5   nf=21  ad=15.95   as=15.95   pd=116.4   ps=116.4
* cascodes: 108 uA, gm/ID 17, L 0.5, gm/gds 110 (gmid_nfet_01v8_tt); gates from boost_amp_n
xcasnp  outp ngate_p nfold_p vssa    sky130_fd_pr__nfet_01v8       w=60     l=0.5   nf=12  ad=9.425   as=9.425   pd=68.77   ps=68.77
xcasnn  outn ngate_n nfold_n vssa    sky130_fd_pr__nfet_01v8       w=60     l=0.5   nf=12  ad=9.425   as=9.425   pd=68.77   ps=68.77

* ------------------------------------------------------------------------------
* PMOS load branch
* ------------------------------------------------------------------------------

* sources: 108 uA, gm/ID 14, L 0.5 (gmid_pfet_01v8_tt), vbp density; gate is the CMFB control
xtopp   pfold_p ctl vdda vdda        sky130_fd_pr__pfet_01v8       w=120    l=0.5   nf=24  ad=18.12   as=18.12   pd=132.2   ps=132.2
xtopn   pfold_n ctl vdda vdda        sky130_fd_pr__pfet_01v8       w=120    l=0.5   nf=24  ad=18.12   as=18.12   pd=132.2   ps=132.2
* cascodes: 108 uA, gm/ID 12 tt and 14 ss_cold, L 0.35 (gmid_pfet_01v8_lvt_tt); gates from boost_amp_p
xcaspp  outp pgate_p pfold_p vdda    sky130_fd_pr__pfet_01v8_lvt   w=100    l=0.35  nf=20  ad=15.22   as=15.22   pd=111.1   ps=111.1
xcaspn  outn pgate_n pfold_n vdda    sky130_fd_pr__pfet_01v8_lvt   w=100    l=0.35  nf=20  ad=15.22   as=15.22   pd=111.1   ps=111.1

* ------------------------------------------------------------------------------
* Reset switches
* ------------------------------------------------------------------------------

* Inputs to vrefn while tracking and in every gap between phases, so that each
* path meets summing nodes that hold no charge from the other path's phase.
* 4 um is 0.43 kohm at 0.5 V, ss_cold (delay_ss_cold): 0.13 ns on 0.3 pF.
xrsip   inp rsti vrefn vssa          sky130_fd_pr__nfet_01v8       w=4      l=0.15  nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58
xrsin   inn rsti vrefn vssa          sky130_fd_pr__nfet_01v8       w=4      l=0.15  nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58
* output short: LVT pair conducts over 0.5..1.1 V (delay_ss_cold)
xrson   outp rst outn vssa           sky130_fd_pr__nfet_01v8_lvt   w=2      l=0.15  nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58
xrsop   outp rstb outn vdda          sky130_fd_pr__pfet_01v8_lvt   w=4      l=0.35  nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cw_tail    tail    vssa  10f
cw_nfoldp  nfold_p vssa  8f
cw_nfoldn  nfold_n vssa  8f
cw_pfoldp  pfold_p vssa  8f
cw_pfoldn  pfold_n vssa  8f
cw_outp    outp    vssa  15f
cw_outn    outn    vssa  15f
cw_inp     inp     vssa  5f
cw_inn     inn     vssa  5f

.ends ota_core
