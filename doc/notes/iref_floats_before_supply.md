# Reference pin floats before the supply

The nb buffer takes the bench reference current straight into the drain of
its reference device, whose gate is nb. In the first start-up run of bias,
dac and preamp (the start-up bench without the LO, `signoff sim
signoff/caeltone.toml startup --corner tt --samples 0`), iref sat at 20 V in
the operating point at time zero. The supply is at 0 V there, nb is at 0 V
and the reference device is off, so the 20 uA had no path but the bench's
1 Mohm shunt. iref then discharged through the reference device for 30 ns,
undershot to 0.05 V and recovered at the 20 uA slew rate, and nb settled to
1 mV only after 130 ns.

An nfet diode from iref to vdd now holds iref near its final level while the
supply is down and is reverse biased once it is up. The compensation
capacitor returns to vss, because a share returned to vdd lifted iref by half
the supply step. The same run then settled nb in 69 ns, and the final cell
settles it in 21 to 39 ns at every corner with the LO running.
