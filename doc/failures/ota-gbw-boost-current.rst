Loaded GBW fell below 100 MHz with 5 uA boost amplifiers
========================================================

To pay for larger sinks, the four boost amplifiers were first cut from 8 to
5 uA of tail current. The loaded open-loop unity-gain frequency at tt then fell
from 107 to 96 MHz, because the pole-zero doublet of each boost loop moved
down to about 50 MHz, close to the amplify-loop crossover, and pulled the gain
down around the unity-gain frequency. The tails were set to 6.7 uA, which gives
102 MHz at tt and keeps the OTA at 0.89 mW.
