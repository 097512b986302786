Model records short after reset with trim words
===============================================

The first model runs with trim words on the controller's pins stopped short of
their record: 18,981 conversions were written of the 19,000 asked for, and the
testbench ran out of clocks. After reset the controller holds the stage weights
of two 0x8000 words, sees the new words and recomputes its weights for 177
clocks, and every frame that overlaps the recomputation is flagged as not valid.
The testbench had already spent its first inputs on those frames, so a DC list
would have lost its first values and a sine its coherence.

The testbench now lets 24 frames pass after reset before it applies the first
input and records a conversion.
