# Preamp plate reference settles too slowly after power-up

The decide testbench at ss_cold (`signoff sim signoff/caeltone.toml decide
--corner ss_cold --out /tmp/runs/pre_decide_ss_cold`) read the preamp output
common mode at 0.05 V at the first strobe, rising to only 0.22 V by the
seventh, against 0.26 V from the operating point. The first one-LSB step gave
0.37 mV at the comparator instead of about 8 mV. The decisions were still
right, but only because the nominal comparator has no offset.

While az is high the storage plates sit on vr, which follows the input
common mode through a resistor from each of sp and sn. With 500 kohm a side
and the 2 pF of the two plates, vr has a time constant near 500 ns and is
still about 0.2 V low at the first strobe. When az falls the plates move to
sp and sn and carry that step onto both pair gates. At ss_cold the tail has
only about 0.12 V of drain-source voltage, so the raised gates starve the
pair and the outputs collapse toward ground.

The vr resistors are now 50 kohm a side, a time constant near 50 ns. The
same bench reads 0.25 V at the first strobe and 7.6 mV for the first one-LSB
step at ss_cold. The resistors load the sense output differentially with
100 kohm, which takes about 7% off the one-LSB step at the comparator with
the 4 kohm filter of the testbench.
