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

* clock_gen to the stage, about 150 um a line
cw_trk    trk    vssd 15f
cw_trkb   trkb   vssd 15f
cw_top_a  top_a  vssd 15f
cw_top_b  top_b  vssd 15f
cw_conn_a conn_a vssd 15f
cw_conn_b conn_b vssd 15f

.ends telcyc_core
