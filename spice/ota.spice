* ==============================================================================
* ota.spice: OTA level, core with gain-boost amplifiers and CMFB
* ==============================================================================

.subckt ota inp inn outp outn rst rstb rsti p1 p1b p2 p2b vcmo vrefn
+           vbn vbp vbnc vbpc vnref vpref vdda vssa

xcore  inp inn outp outn rst rstb rsti ctl
+      nfold_p nfold_n ngate_p ngate_n pfold_p pfold_n pgate_p pgate_n
+      vrefn vbp vbn vdda vssa ota_core

* one boost amplifier per regulated node
xbnp   nfold_p vnref ngate_p vbp vbn vbnc vdda vssa boost_amp_n
xbnn   nfold_n vnref ngate_n vbp vbn vbnc vdda vssa boost_amp_n
xbpp   pfold_p vpref pgate_p vbp vbn vbpc vdda vssa boost_amp_p
xbpn   pfold_n vpref pgate_n vbp vbn vbpc vdda vssa boost_amp_p

xcmfb  outp outn ctl p1 p1b p2 p2b vcmo vbp vdda vssa cmfb

.ends ota
