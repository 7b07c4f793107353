# Sense filter charged through the 100 kohm bias resistor

The first sense bench at tt (`signoff sim` of bench sense, filter 8 kohm and
0.5 pF, switch-side bias 100 kohm) settled with a time constant near 60 ns,
so the reading at the strobe time of a slot was still moving by a third of
its step.

The coupling MIM passes no DC, so every net charge that the filter capacitor
takes after a code step flows through the switch-side bias resistor. The
100 kohm resistor with 0.5 pF, at half duty, set the settling instead of the
filter resistor.

The bias resistors are now 4 kohm and the filter resistor 4 kohm. The same
bench settles within about 25 ns of a step, and reads 1.18 mV per LSB at tt.
