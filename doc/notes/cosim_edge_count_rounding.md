# Edge counts in the smoke testbench

A run of the smoke testbench with a 100 ps step printed `slot_timing = 0` while every edge count it printed was correct (az low from edge 7, strobe rising at edge 8, six strobe pulses). The counts are formed as the mean of a 0/1 vector times its length, which is not an exact integer in floating point, so the `eq` comparisons failed. Every count is now rounded with `floor(x + 0.5)` before it is compared or printed.
