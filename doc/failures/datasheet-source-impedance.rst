Input and reference source impedance left out of the datasheet
==============================================================

The pin tables gave the input range and the reference voltages but nothing
about the sources that drive them, while every macro and stage run drives each
input pin through 1 kohm and each reference pin through 50 ohm.

Each input pin charges the Cs and Cf of both paths, about 2 pF, from the
previous conversion's plate voltages within the 250 ns of tracking. Through a
source of R the plates settle with a time constant of R times 2 pF: 2 ns at
1 kohm, so tracking lasts 125 time constants, but 100 ns at 50 kohm, so 8% of
the step between the plates and the input is left when the sample is taken.
The first frame after the start-up hold escapes it, because its plates have
tracked for 2 us. The reference pins carry the ladder's 10 uA, which drops
10 mV across 1 kohm at each pin, 20 mV or 3.3% of the 0.6 V reference in all,
against 1 mV (0.17%) through 50 ohm at each pin, besides the charge that every
amplify phase switches onto them with 21 pF between the pins on chip.

Whole-macro runs at tt with the shipped controller and 0x8000 words, reported
with the request to state the conditions and not repeated here, showed both:
+0.45 V converted 60 LSB low in the second frame through 50 kohm per input pin,
and 13 LSB high through 1 kohm per reference pin, with every code within 2 LSB
through 1 kohm per input pin and 100 ohm per reference pin.

The datasheet and the README now state a source of at most 1 kohm on each
input pin and at most 50 ohm on each reference pin, the conditions of every
macro and stage run; no bench runs a higher source resistance.
