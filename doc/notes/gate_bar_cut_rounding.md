# Gate bar contacts rounded to 165 nm

The first DRC run of the drawn preamp found two mcon cuts 165 nm wide on the
nb bar of the loads, in both Magic (mcon.1) and the KLayout deck (ct.1_a).
gate_bar spreads its cuts evenly between the outer fingers, and over the
eight 2 um fingers of the loads the step is 0.3643 um. Where a cut's centre
fell on half a grid step, its two edges were rounded in opposite
directions.

gate_bar in layout/core.py now puts each cut's centre on the grid before it
draws the cut. The mixer, dac, sense and comparator GDS are unchanged by XOR,
and the preamp's DRC is clean.
