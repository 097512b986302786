Bootstrap switch: bottom-plate kick overstressed the gate path
==============================================================

The boost capacitor's bottom plate floats for a moment at turn-on, and the
charge drawn by the rising gate pulled it to -0.15 V at ff_hot. An NMOS gated
by ``on`` from the input to the bottom plate was tried to hold it up. It raised
the bottom plate, and so the top plate, before the gate had followed, which put
2.06 V between the top plate and the gate (xtop, xchg) at ff_hot with a 1.1 V
input. The device was removed, xchg was widened to 4 um and xtop was cut to
1.5 um.

That version still missed its limit. An earlier version of this note gave its
undershoot as -13 mV at ff_hot and -0.1 V at tt and called it within the
1.98 V limit, but at ff_hot the supply is itself 1.98 V, so any undershoot
under a device gated by ``on`` exceeds it. The whole-macro startup run
(schematic) recorded 2.06 V at ff_hot, an 80 mV undershoot at turn-on across
xkn. The -13 mV came from the first bootstrap testbench, whose phases were
behavioural sources. Driven through the clock_gen line drivers in the reworked
bootstrap testbench (schematic, reltol 1e-4), the same switch undershoots by
-100 mV at ff_hot and -133 mV at tt. The switch was then reworked so that the
bottom plate is held at ground until the gate is up; the rework is described
in "Bootstrap switch: boost added to the supply across a device".
