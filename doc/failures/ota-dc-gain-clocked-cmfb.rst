DC gain read 67 dB with the CMFB clocks running
===============================================

The first run of the ota_dc testbench kept p1 and p2 running while the output
was held at each step of the staircase, and read a flat 67 dB at every corner.
Each sensing capacitor of the SC CMFB is recharged to vcmo - vbp in one phase
and connected across the output in the next, so at a fixed differential output
it draws a current that loads each output like a resistor of about
1/(2 f Cs), 1.8 MOhm at 8 MHz. In the converter this charge moves only at the
phase edges and the loop settles it out within the phase. The testbench now
lets the phases run until the common mode has settled and then stops them with
p1 high, which gives the static gain (above 90 dB at every corner).
