# PSD over its row at ff_cold with the drain tuning MIMs

The first runs of the model bench read a PSD peak of -40.67 dBm/MHz at
ff_cold against the row's -41 dBm/MHz, with conversion gain at -4.78 dB
there. The plan had put the peak at about the tone gain less 38 dB, near
-42.8 dBm/MHz.

Two effects were missing from that estimate. The bitstream's content near
DC reaches the gates through the gate resistors undivided, while the 500 MHz
tone on which gain is measured is divided to about 0.85 by the coupling MIM
against the gate capacitance, so the peak next to the carrier sits 1.4 dB
higher against the measured gain. The extracted drains also carried 156 to
177 fF a side, not the 130 fF of the plan, which raises abs(Z_A) at 4.0 GHz
against 4.5 GHz.

The 5 by 5 um tuning MIM on each drain was removed from the mixer and its
layout. The model bench then read 105 to 111 fF a side, a PSD peak of
-42.16 dBm/MHz at ff_cold, and transistor gain of -8.96 dB at ss_hot (was
-10.00 dB) and -4.49 dB at ff_cold (`signoff sim signoff/caeltone.toml
model --corner ff_cold,ss_hot,ss_cold,tt`). LO+3fbb rose to -42.9 dBc at
ff_cold, against the row's -30 dBc.
