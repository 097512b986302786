* ==============================================================================
* telcyc_core.spice: Telcyc converter macro
* ==============================================================================

.subckt telcyc_core vinp vinn vrefp vrefn ibias clk run1 hold1 track1 run2 track2
+                   dec_hi dec_lo vdda vssa vddd vssd

* ------------------------------------------------------------------------------
* Bias and references
* ------------------------------------------------------------------------------

* spare branch for the second channel sinks into vdda until it is used
xbias   ibias vbn vbp vbnc vbpc vnref vpref vdda vdda vssa bias
xladder vrefp vrefn vthp vcm vthn vssa ref_ladder

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------

xclock clk run1 hold1 track1 run2 track2 qhi qlo
+      p1 p1b p2 p2b rst rstb rsti strobe dec_hi dec_lo trk trkb
+      top_a conn_a so_a sob_a fo_a fob_a rhi_a rhib_a rlo_a rlob_a rz_a rzb_a
+      top_b conn_b so_b sob_b fo_b fob_b rhi_b rhib_b rlo_b rlob_b rz_b rzb_b
+      vddd vssd clock_gen

* ------------------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------------------

xstage vinp vinn vrefp vrefn vcm vthp vthn outp outn qhi qlo strobe
+      trk trkb rst rstb rsti p1 p1b p2 p2b
+      top_a conn_a so_a sob_a fo_a fob_a rhi_a rhib_a rlo_a rlob_a rz_a rzb_a
+      top_b conn_b so_b sob_b fo_b fob_b rhi_b rhib_b rlo_b rlob_b rz_b rzb_b
+      vbn vbp vbnc vbpc vnref vpref vdda vssa stage

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

* clock_gen to the stage and back, about 150 um a line
cw_trk     trk     vssd 15f
cw_trkb    trkb    vssd 15f
cw_rst     rst     vssd 15f
cw_rstb    rstb    vssd 15f
cw_rsti    rsti    vssd 15f
cw_p1      p1      vssd 15f
cw_p1b     p1b     vssd 15f
cw_p2      p2      vssd 15f
cw_p2b     p2b     vssd 15f
cw_strobe  strobe  vssd 15f
cw_qhi     qhi     vssd 15f
cw_qlo     qlo     vssd 15f
cw_top_a   top_a   vssd 15f
cw_conn_a  conn_a  vssd 15f
cw_so_a    so_a    vssd 15f
cw_sob_a   sob_a   vssd 15f
cw_fo_a    fo_a    vssd 15f
cw_fob_a   fob_a   vssd 15f
cw_rhi_a   rhi_a   vssd 15f
cw_rhib_a  rhib_a  vssd 15f
cw_rlo_a   rlo_a   vssd 15f
cw_rlob_a  rlob_a  vssd 15f
cw_rz_a    rz_a    vssd 15f
cw_rzb_a   rzb_a   vssd 15f
cw_top_b   top_b   vssd 15f
cw_conn_b  conn_b  vssd 15f
cw_so_b    so_b    vssd 15f
cw_sob_b   sob_b   vssd 15f
cw_fo_b    fo_b    vssd 15f
cw_fob_b   fob_b   vssd 15f
cw_rhi_b   rhi_b   vssd 15f
cw_rhib_b  rhib_b  vssd 15f
cw_rlo_b   rlo_b   vssd 15f
cw_rlob_b  rlob_b  vssd 15f
cw_rz_b    rz_b    vssd 15f
cw_rzb_b   rzb_b   vssd 15f

.ends telcyc_core
