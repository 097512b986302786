Bootstrap switch: bottom plate released early after the tracking gap
====================================================================

A tracking period of the macro spans two clock phases, and trk falls for the
non-overlap gap between them, so each bootstrapped switch opens and closes
again in the middle of every track (after 2.3 ns at tt and 3.4 ns at ss_cold
in the startup runs). The bottom-plate hold
(xbot, gated through the 270 kohm xrh) needs about 3 ns to come up after onb
rises. After a short gap it is only part of the way up when the switch closes
again, and the bottom plate is then released before the gate is up.

The gap is removed in the clock generator (section 4), and the row bootstrap_excess is
met at every corner.

1. What was seen
----------------

In the whole-macro startup run at ss_cold with the knee capacitor (schematic,
reltol 5e-4, run ss_cold_ck), trk fell at 2.2570 us and rose again
at 2.2604 us. hold had reached 0.92 V, and at the on edge the bottom plate
fell to -36 mV while ``onf`` and vdda were at the rail. xkc exceeded the
supply by 30.2 mV at 2.2616 us in all four switches. The run's figure,
210 mV, is set by the sampled bottom plates (see "Bootstrap switch: sampled
bottom plates kicked above the supply").

The bootstrap testbench was run with a 3 ns low pulse of clk at 2.125 us, in
the middle of its second track (reltol 1e-4, schematic). The table below
gives the largest excess. At ss_cold the pairs over 10 mV are vdda to knee
(xkc), ``onf`` to the bottom plate (xkn) and vdda to ctl, all from the bottom
plate at -31 mV.

.. list-table::
   :header-rows: 1

   * - Switch
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - first cut of the rework
     - not run
     - 34.9 mV
     - not run
     - not run
   * - with xck
     - 2.77 mV
     - 22.4 mV
     - 3.09 mV
     - 3.44 mV
   * - with xck, xrh at 180 um
     - not run
     - 13.1 mV
     - not run
     - not run
   * - with xck, xrh at 130 um
     - not run
     - 14.0 mV
     - not run
     - not run

2. Remedies tried
-----------------

A shorter xrh brings hold up sooner but also lets go sooner after a long off
time, so the excess has a floor near 13 mV at ss_cold. A 0.42 um PMOS from
offf to hold, gated by ``onf``, charged hold within the gap but loaded offf,
and the switch then opened in 2.13 ns at ss_cold against the 1.5 ns allowed.
Neither is kept. A hold that is released by the gate itself rather than by a
delay from onb would not depend on the length of the off time.

4. Fix
------

The three remedies above worked on the switch and left the cause in place. Tracking is now
one continuous phase: clock_gen adds the bridge term t1·t2 to the tracking line (trk, rst,
rstb and rsti) and to both top-plate lines, so none of them falls in the gaps inside h12 to
h15. t1 falls early in h15, so the sample still closes with p2i at the end of h15. The
clock_gen bench now counts any fall of trk, rst or rsti, or rise of trkb or rstb, from the
h12 late rise to the end of h15 as a phase error (row clock_phases); the previous clock
generator gives five there and the bridged one none (schematic, ss_cold).

The bootstrap bench's second track no longer drops for 3 ns, and the switch alone from its
drivers gives the figures in the table below (signoff sim of the bootstrap bench,
schematic, commit 46e5785).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest excess over the supply
   * - tt
     - 2.77 mV
   * - ss_cold
     - 4.09 mV
   * - ss_hot
     - 3.09 mV
   * - ff_hot
     - 3.43 mV
