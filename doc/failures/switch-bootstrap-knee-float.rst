Bootstrap switch: floating cascode node in the whole-macro runs
===============================================================

The node ``knee`` joins the ctl cascode xkc to xkn. While the switch is off,
ctl sits at the top plate (vdda), xkc is cut off and xkn is held off by
``onf``, so knee has no DC path and under 2 fF of its own. In the bootstrap
testbench it rests at vdda less a threshold (1.17 to 1.31 V at tt), where
the on edge leaves it well inside the supply.

The whole-macro startup run at tt (schematic, run startup_tt_code) found
knee at 1.887 V through the whole 750 ns off time. At the next on edge ``onf``
lifted it by a further 0.12 V before xkn conducted, and xkn then had 2.0 V
across it over a grounded bottom plate, which is 199 mV over the supply at
4.134 us in xboot_ap and 220 mV at 2.134 us in xboot_bp. The jump to 1.887 V
came in two time steps of about 0.2 ns as ctl rose to the top plate at
turn-off.

1. Cause
--------

The level is an integration error, not a leak. The first cut of the reworked
switch was run in the bootstrap testbench with the tolerance lines below
(schematic, tt). At reltol 5e-4 knee already drifts up to 1.67 V, and with
the 2 ns step limit of the macro runs as well it ends above the supply. Its
charge, about 3 fC, is a tenth of the 3e-14 C chgtol of the macro runs, so the
step control does not follow it.

.. list-table::
   :header-rows: 1

   * - Options, step limit
     - Knee while off
     - excess_mv
   * - reltol 1e-4, 0.1 ns (the testbench's own)
     - 1.17 to 1.31 V
     - 4.39
   * - KLU, reltol 5e-4, chgtol 3e-14, 0.1 ns
     - 1.18 to 1.67 V
     - 4.77
   * - KLU, reltol 1e-4, chgtol 3e-14, 2 ns
     - 1.18 to 1.31 V
     - 4.42
   * - KLU, reltol 5e-4, chgtol 3e-14, 2 ns (the macro runs')
     - 1.19 to 2.12 V
     - 393 (538 at ff_hot)

2. Fix
------

A 10 fF MIM capacitor (xck, 2.2 um square) now loads knee to vssa. It divides
the onf and ctl edges down, and it carries enough charge for the step control
to follow the node. A MIM carries no device voltage of its own, so the excess
rows gain no pair.

Two other fixes were tried and dropped. A 0.42 um PMOS from knee to vdda
gated by ``onf`` held knee at vdda, but the on edge then lifted it 45 mV over
the supply in the testbench and 79 mV in the macro (run tt_kh). The
same PMOS gated by the boosted gate missed by 13 mV at tt and added a
gate-to-knee pair that reached 139 mV at ss_cold, because ``onf`` pulls knee
down at turn-off while the gate is still boosted. Wider, it kept the switch
from closing at all.

The table below gives the bootstrap testbench with xck, from signoff sim on
the schematic. The last row is the same testbench at the macro runs' tolerance
line, where knee now rests between 1.08 and 1.23 V at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - excess_mv
     - 2.77
     - 4.09
     - 3.09
     - 3.43
   * - ron_max_ohm
     - 147
     - 143
     - 223
     - 147
   * - off_ns
     - 1.069
     - 1.433
     - 1.444
     - 0.831
   * - excess_mv, macro tolerance line
     - 52
     - 35
     - 52
     - 27

At the macro tolerance line the largest pair is no longer on knee but vdda to
the gate (xchg, xgc), where the gate rings 20 to 50 mV below ground for a step
or two after turn-off.

The whole-macro startup runs with xck (schematic, reltol 5e-4, runs
tt_ck, ss_cold_ck, ss_hot_ck and ff_hot_ck) give the figures in the
table below. xkn and xkc stay within the supply at every corner apart from the
ss_cold case described in "Bootstrap switch: bottom plate released early after
the tracking gap". Without xck the ff_hot run put knee at 2.58 V and xkn 600 mV
over the supply (run orig_ff_hot, ramp only).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - excess_mv
     - 281.2
     - 210.2
     - 41.4
     - 8.7
   * - worst device
     - xsw
     - xsw
     - xchg, xgc
     - xchg, xgc
   * - largest pair outside xsw (mV)
     - 25.7
     - 49.7
     - 41.4
     - 8.7
   * - ready_us
     - 2.567
     - 2.567
     - 2.129
     - none
   * - recovery_us
     - 1.442
     - 1.004
     - 1.129
     - none

At ff_hot the bench stops before printing, because the output common mode
settles at 0.828 V, outside the 25 mV band around 0.8 V. The original switch
gives the same 0.828 V, and the excess of that run is taken from its
waveforms. The first code after ready is within 1 LSB at the other corners.

At tt the largest pair outside xsw is xchg and xgc at 25.7 mV. The same run at
reltol 1e-4 (run ck_fine, ramp only) puts them at 13.8 mV, at
1.508 us before the CMFB has settled, as snb falls 0.4 V in 40 ps, and at no
more than 6.2 mV after 2.6 us. The xsw figures come from the sampled bottom
plates (see "Bootstrap switch: sampled bottom plates kicked above the
supply").
