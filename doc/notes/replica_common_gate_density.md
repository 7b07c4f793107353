# Replica current off at ff_cold by the common-gate device

The replica drain is held at sx, the source of a pmos diode, by a
common-gate pmos whose gate shares that diode's gate. In bias_loop at
ff_cold (`signoff sim signoff/caeltone.toml bias_loop --corner ff_cold
--samples 0`) the replica carried 382 uA against 302 uA at ss_cold, while
the resistor ratio alone gives the same current at both. With L = 0.15 the
common-gate device sat at a drain-source voltage 0.6 V higher than the diode
and ran 6% below its density, so its source fell 7 mV under sx, which is 5%
of the 0.16 V drop that sets the current.

The pair is now pfet_01v8_lvt at L = 1, which keeps the gate low enough for
the reference sink at ss_cold, and its bias current is twice the diode's at
twice the width. The residual offset is a few mV and is part of the window
that upconvert shows at each corner. L = 2 halved the offset again but put
2.6 pF on vbp and delayed vcm to 112 ns at ss_hot, so it was not kept.
