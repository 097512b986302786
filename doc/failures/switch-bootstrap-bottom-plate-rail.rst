Bootstrap switch: sampled bottom plates kicked above the supply
===============================================================

The output of each bootstrapped switch is the bottom plate of a sampling
capacitor (spa, sna, spb, snb). When a path samples the OTA output, so and fo
tie its bottom plates to outp and outn and xtop_p and xtop_n tie its top plates
to vrefn. At the end of that phase the top plates open on the early phase and
the bottom plates on the mid phase, which is bottom-plate sampling, and the
plates float for about 2.5 ns until the path's amplifying phase begins.

The kick is removed by the controller's start-up hold (section 4), and the row
bootstrap_voltage is met at every corner.

1. What was seen
----------------

In the whole-macro startup run at tt (schematic, run startup_tt_code) the
main device xsw of xboot_ap exceeded the supply by 281 mV at 1.756 us, with
its gate at ground and spa at 2.08 V, and xsw of xboot_bp by 239 mV at
1.694 us, with spb at 2.04 V. Both come while the CMFB is still settling
(ready at 2.57 us) and the OTA outputs sit at the rails. After 2.6 us xsw
never exceeds the supply. The same runs with the knee capacitor give 210 mV
at ss_cold (2.13 us) and none at ss_hot or ff_hot. The run with the knee capacitor (run
tt_ck) gives 281.2 mV, and the same run at reltol 1e-4 (run
orig_fine, ramp only) gives 281.9 mV, so the kick is not an
integration error.

2. Cause
--------

The table below follows path A through the edge, from a run with the path's
switch lines saved (schematic, tt, run spa_tt).

.. list-table::
   :header-rows: 1

   * - Time (us)
     - Event
     - tpa (V)
     - spa (V)
     - fpa (V)
   * - 1.7559
     - top_a falls, top plates float
     - 0.50
     - 1.80
     - 1.80
   * - 1.7562
     - so_a and fo_a fall, outp at 1.72 to 1.80 V
     - 0.41
     - 1.71
     - 1.71
   * - 1.7563
     - all three plates float
     - 0.78
     - 2.07
     - 2.09
   * - 1.7587
     - conn_a rises, path A amplifies
     - 0.26
     - 1.47
     - 1.61

With the output at the supply, the NMOS halves of so and fo have no channel,
so only the PMOS halves (24 um each) release charge as they open. Both plates
are open by then, and the island of tpa, spa and fpa has only its parasitic
capacitance to ground, so it rises by 0.28 V as a whole. The n side falls by
the same mechanism to -0.21 V, which leaves xsw within the supply.

Closing the top plates no earlier than the bottom plates (top terms of
clock_gen as early AND mid AND enable) would not change this. It moves the
rising edge of top_a only, and at 1.7563 us top_a had been open for 0.3 ns.
The step that it would remove is the 0.07 V lift of fpa when top_a closes at
1.6957 us, on a plate that the opening at 1.694 us had already left at
2.02 V.

3. Remedies not yet taken
-------------------------

Nothing in the switch or the clock order removes the kick without giving up
bottom-plate sampling. A gate held 0.3 V above ground while off would keep xsw
within the supply, but it weakens the switch's isolation at a 0.5 V input, so
it was not done. Dummies on the bottom-plate switches could cancel part of the
charge, but a 10 mV limit needs more than 96% of it cancelled at the rail,
which a charge split between a floating plate and the OTA output does not
give reliably. They were not tried. The kick goes away if the
OTA outputs stay off the rails whenever a sampling path opens, for example by
holding the stage in tracking until the CMFB has settled, by starting the
CMFB control nearer its settled value, or by limiting the OTA output swing to
about 0.3 V inside the supply.

4. Fix
------

The controller now holds both paths tracking and the OTA in reset for a start-up count of
clocks after reset (STARTUP_CLOCKS, 16 in the product, 2 us), so no path samples an OTA
output until the common mode has settled (1.41 us at tt from the ramp, 1.47 us at ff_hot
from the CMFB at ground, in the earlier runs). The three attempts that the pending list
claimed were never run against this cause: they addressed the tracking gap of the note
"Bootstrap switch: bottom plate released early after the tracking gap".

The startup bench now judges every device of the four switches from t = 0 with the
controller driving the enables, through the supply ramp, the hold and one frame in which
each switch tracks, samples and holds against both ends of the input range. The figures
are given in the table below (signoff sim of the startup bench at each corner, schematic
with the array extracted, ramp run at reltol 1e-4 and chgtol 3e-14, commits e5483a6 to
5b7b1a6).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest excess over the supply
     - Ready
   * - tt
     - 6.12 mV
     - 1.82 us
   * - ss_cold
     - 4.05 mV
     - 1.94 us
   * - ss_hot
     - 3.20 mV
     - 1.88 us
   * - ff_hot
     - 6.34 mV
     - 1.69 us
