Bootstrap switch: bottom-plate kick overstressed the gate path
==============================================================

The boost capacitor's bottom plate floats for a moment at turn-on, and the
charge drawn by the rising gate pulled it to -0.15 V at ff_hot. An NMOS gated
by ``on`` from the input to the bottom plate was tried to hold it up. It raised
the bottom plate, and so the top plate, before the gate had followed, which put
2.06 V between the top plate and the gate (xtop, xchg) at ff_hot with a 1.1 V
input. The device was removed. The top-plate charge device (xchg) was widened
to 4 um so that the top plate holds while the gate charges, and xtop was cut to
1.5 um so that the gate rises no faster than xchg can supply it. The undershoot
is now about -13 mV at ff_hot and -0.1 V at tt, within the 1.98 V limit.
