Trim words moved by a bowed ramp
================================

The first trim solver fitted the sorted reconstruction of the ramp to a straight
line against rank and took the words that left the least residual. On the
synthetic converter a ramp bowed by 1 LSB moved the words by 0.05% and one bowed
by 5 LSB by 0.22%, because the line fit charges the bow to the decision
boundaries. The solver now removes a cubic in rank before it measures the
residual. A bow of up to 10 LSB then costs under 0.003%, and over 60 seeded
synthetic dies (gains 1.98 to 2.02, thresholds off by up to 50 mV, 0.2 mV of
noise, 16 conversions a code) the largest gain error is 0.0064%.

The test test_bowed_ramp_keeps_the_words (tests/test_trim.py) holds the words of
ramps bowed by 1, 5 and 10 LSB (and by -10 LSB) within 0.01% of those of the
straight ramp, and a solver that removes only a line fails it at every bow.
