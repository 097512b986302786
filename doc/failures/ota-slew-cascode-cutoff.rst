Slew rate below 100 V/us with the sinks smaller than the tail
=============================================================

The first sizing ran 215 uA in the tail and 195 uA in each NMOS sink to save
power. In a large step the whole tail current enters one folding node, the
cascode on that side turns off and only the sink current is left to slew the
load, so the amplify-phase slew rate was 90 V/us at ss_hot and 97 V/us at
ff_hot. The sinks were raised to the tail current (about 220 uA) and the
boost amplifiers were cut from 8 to 6.7 uA of tail current to stay within the
0.9 mW budget. This gives 120 V/us at tt and 105 V/us at ff_hot, while ss_hot
still reads 97 V/us.
