Bootstrap switch: boost added to the supply across a device
============================================================

The first cut put exactly the supply across xkn, xkp and xchg by construction
(ctl at the top plate over a grounded bottom plate, the gate at ground under
the top plate), and it discharged the gate into vssa through a cascode gated
at vdda. Any kick of the bottom plate or of the gate beyond a rail therefore
added to the supply. The whole-macro startup run (schematic) recorded 2.06 V
at ff_hot, which is 80 mV over the supply. In the reworked bootstrap
testbench, where the phases come from the clock_gen line drivers (schematic,
reltol 1e-4, every device judged), the first cut exceeded the supply at that
instant by 212 mV at tt, 400 mV at ss_cold, 370 mV at ss_hot and 98 mV at
ff_hot. At the slow corners the worst device was the cascode xgc, whose
source collapses at turn-off while the gate is still at the input plus the
boost (2.6 V at ss_cold with a 1.1 V input). At ff_hot it was xkn, with
``on`` over a bottom plate that undershot by 100 mV at turn-on.

In the rework every boosted node stays between the two plates of the boost
capacitor, and the bottom plate never goes below vssa, so no device sees more
than the capacitor's voltage, which is charged to vdda over a grounded bottom
plate. The changes are as follows.

- The gate discharges into the bottom plate (xgc, xgn), not into vssa.
- ctl is pulled down through a cascode gated at vdda (xkc), so xkn never sees
  ctl at the top plate.
- The bottom plate is held at ground by xbot, whose gate follows onb through
  a 270 kohm poly resistor, until the gate is up, about 3 ns after onb falls.
  xtop was cut to 0.5 um so that the gate draws its charge through the
  capacitor slowly enough for the held plate to stay within 3 mV of ground.
- xbf pulls the bottom plate down at turn-off. Without it, xgn has only
  onb minus the input as drive, 0.5 V at ss_cold with a 1.1 V input, and the
  switch took up to 5.1 ns to open.
- Only poly resistors touch on and onb, because the clock_gen drivers
  overshoot their rails (see "Bootstrap switch: clock driver overshoot").

The table below gives the figures of the bootstrap testbench after the rework,
from signoff sim at each corner on the schematic. The opening time runs from
trk falling through half the supply to the gate falling below the input.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - excess_mv
     - 4.39
     - 4.39
     - 4.38
     - 5.73
   * - vmax_device_v
     - 1.804
     - 1.624
     - 1.624
     - 1.986
   * - ron_max_ohm
     - 148
     - 144
     - 224
     - 147
   * - track_error_mv
     - 0.001
     - 0.0004
     - 0.001
     - 0.012
   * - hold_droop_mv
     - 0.003
     - 0.002
     - 0.010
     - 0.010
   * - off_ns
     - 1.06
     - 1.42
     - 1.43
     - 0.83
   * - charged_us
     - 0.490
     - 0.490
     - 0.490
     - 0.490

A corner costs 11 to 20 CPU seconds. The excess is judged from a run at
reltol 1e-4, which the testbench sets. Runs of the first frame with a 2 ps
step limit gave 5.3 mV at tt and 5.2 mV at ff_hot, while at the default
tolerance the same deck put edge kicks tens of mV out. The switch now opens
later than the first cut, which took 0.26 to 0.48 ns in the same testbench,
because onb reaches xgn and xbf through a filter of about 0.6 ns.
