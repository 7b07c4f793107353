# Search settles at code 15 on a pair with no offset

The system bench at tt (`signoff sim signoff/caeltone.toml system --corner tt
--samples 0`, after the DAC was rebuilt of equal fingers) ended with code 15
and -13.7 dBc of feedthrough, against -64.0 dBc before calibration. Bit 5 and
bit 4 were cleared and bits 3 to 0 kept. The decisions at codes 8, 12, 14 and
15 were right for a sense level below zero, but the decision at code 16,
where the sense output sits about 12 mV below zero, was wrong.

The cause was start-up. nb charged about 6 pF of DAC-unit and preamp-load
gates from a 2.5 uA diode and reached 99% only near 960 ns, so the DAC units
carried almost nothing in the first slots and a 16-LSB step decayed within a
slot. The preamp loads, mirrored from nb, were nearly off, so its outputs sat
near 1.0 V at the first strobes, where the PMOS StrongARM pair has too little
source-gate voltage, and the latch kept its reset 0. The chain bench
(`signoff sim signoff/caeltone.toml chain --corner tt`) holds codes 48, 16, 33
and 31 for a slot each and prints the wrong decisions.

nb is now driven by a native follower and settles within 50 ns at every
corner (bench startup), vref's divider is 10 kohm, and the preamp's loads and
plate reference are stiffer. The system bench at tt then ended at code 32
with -80.5 dBc of feedthrough.
