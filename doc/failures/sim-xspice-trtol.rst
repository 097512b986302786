Whole-macro transient over its CPU budget
=========================================

The first whole-macro runs at tt cost about 2.5 CPU minutes per simulated
microsecond, over the budget of 2. The ngspice log showed "Reducing trtol to 1
for xspice 'A' devices": the bridges and the d_cosim controller make ngspice
tighten the truncation-error control of the whole circuit sevenfold, and 29% of
the time points were rejected. With trtol kept at 7 (set xtrtol=7) and reltol
at 1e-3 the run was 2.3 times faster but moved residues by up to 0.8 mV, more
than the settling limit can tolerate. The command benches now keep trtol at 7
and use reltol 5e-4, which holds the first residues within 0.11 mV of a run at
trtol 1 and reltol 5e-4 and costs about 1.6 CPU minutes per microsecond (runs
of one conversion at -0.4087 V, tt, through h2).

The tolerance study of the macro runs later showed that 0.11 mV on the first
residues is still too much for the path gains, which moved by up to 0.05% at
reltol 5e-4. The residue and settling benches now run at reltol 1e-4, and
reltol 5e-4 is kept only where codes, delays and power are judged.
