* ==============================================================================
* stage.spice: double-sampled 1.5-bit stage with shared OTA
* ==============================================================================

.subckt stage vinp vinn vrefp vrefn vcm vthp vthn outp outn qhi qlo strobe
+             trk trkb rst rstb rsti p1 p1b p2 p2b
+             top_a conn_a so_a sob_a fo_a fob_a rhi_a rhib_a rlo_a rlob_a rz_a rzb_a
+             top_b conn_b so_b sob_b fo_b fob_b rhi_b rhib_b rlo_b rlob_b rz_b rzb_b
+             vbn vbp vbnc vbpc vnref vpref vdda vssa

* ------------------------------------------------------------------------------
* Input switches
* ------------------------------------------------------------------------------

xboot_ap vinp spa trk trkb vdda vssa bootstrap_switch
xboot_an vinn sna trk trkb vdda vssa bootstrap_switch
xboot_bp vinp spb trk trkb vdda vssa bootstrap_switch
xboot_bn vinn snb trk trkb vdda vssa bootstrap_switch

* ------------------------------------------------------------------------------
* Capacitors and path switches
* ------------------------------------------------------------------------------

xarray tpa tna spa sna fpa fna tpb tnb spb snb fpb fnb vssa cap_array

xpath_a tpa tna spa sna fpa fna sump sumn outp outn vrefp vrefn vcm
+       top_a conn_a so_a sob_a fo_a fob_a trk trkb rhi_a rhib_a rlo_a rlob_a rz_a rzb_a
+       vdda vssa path_switches
xpath_b tpb tnb spb snb fpb fnb sump sumn outp outn vrefp vrefn vcm
+       top_b conn_b so_b sob_b fo_b fob_b trk trkb rhi_b rhib_b rlo_b rlob_b rz_b rzb_b
+       vdda vssa path_switches

* ------------------------------------------------------------------------------
* OTA
* ------------------------------------------------------------------------------

* sump carries the p-side top plates, so it is the input that lowers outp
xota sumn sump outp outn rst rstb rsti p1 p1b p2 p2b vcm vrefn
+    vbn vbp vbnc vbpc vnref vpref vdda vssa ota

* ------------------------------------------------------------------------------
* Sub-ADC
* ------------------------------------------------------------------------------

xcmp_hi outp outn vthp vthn strobe qhi vdda vssa comparator
xcmp_lo outn outp vthp vthn strobe qlo vdda vssa comparator

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

* OTA outputs run to both paths and both comparators
cw_outp outp vssa 20f
cw_outn outn vssa 20f
cw_sump sump vssa 8f
cw_sumn sumn vssa 8f

.ends stage
