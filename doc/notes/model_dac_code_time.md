# DAC levels unsettled in the model bench

The model bench first held each of the 64 codes for 10 ns. At tt its DAC
levels stepped by anything from +0.37 to -2.1 mV per code, and the search
in the model left a worst residual of 2.08 mV (three LSB), which put the
model's feedthrough at -27.7 dBc and its PSD peak on the LO line.

The unit currents had not settled. The 0.42/12 unit devices switch through
their long channels, and the sum on the gate node needs more than 10 ns to
reach its final value after a carry. The dac bench of the project holds
each code for 50 ns and had never shown it.

Each code is now held for 40 ns and read over its last 5 ns. The steps at
tt are 0.655 to 0.685 mV, and the worst residual is 0.68 mV, one LSB. The
search in the circuit holds each code for seven 20 ns cycles, so it is not
affected.
