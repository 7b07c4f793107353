# DAC units grouped with nf step at the major carry

The dac bench at the process corners (`signoff sim signoff/caeltone.toml dac
--corner ff_cold --samples 0`) read a step of 0.63 LSB from code 31 to 32 at
ff_cold and 1.31 LSB at ss_cold, with no mismatch, while tt read 1.00 LSB.
A device test at nb showed that the kit's corner models shift a device by
its total width: a single 0.42 um finger carried 8.8% more per finger than a
32-finger instance at ff and 7.6% less at ss. Bits 4 to 0 were built of
smaller instances than bit 5 and the gn reference.

Every unit is now an instance of its own (95 in the dac, 8 in the replica's
gate path), and the step reads 0.98 to 1.00 LSB at every corner.

The same runs also showed a smaller span than the first cut. The first
cut's nb came from a pmos mirror whose 1 um output device gave 3.4 uA instead
of 2.5 uA, so nb sat at 0.786 V at tt against 0.752 V for 1.25 uA/um (an
operating point of both cells side by side), and the span read 20.3 mV at
ff_cold. With nb on its definition and the units grouped, the smaller
half-span was 14.6 mV at ff_cold. Single-finger units at L = 15 (from 16)
gave 16.7 to 16.9 mV at every corner. The unit was later shortened to
L = 12 for margin at ss with passives low (see the dac row in the
architecture's as-built table).

The dac bench now steps one DAC through codes 32, 0, 63 and 31, because two
instances held at different codes also compare their own reference units and
gate resistors. With the kit's mismatch (`signoff sim signoff/caeltone.toml
dac --corner tt --samples 3`) the step at the major carry is within 0.2 LSB
of one LSB in each sample.
