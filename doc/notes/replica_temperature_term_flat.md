# Temperature term of the replica current came out flat

With the replica drain held near the supply and a current fixed by the bench
reference, upconvert gave -9.41 dB at ss_hot (1.195 mA) and -3.92 dB at
ff_cold (1.302 mA), above the -4 dB ceiling (`signoff sim
signoff/caeltone.toml upconvert --corner ss_hot --samples 0`, and the same at
ff_cold). The pair's gm/Id falls from about 19 to 11 between the two
corners, so the current has to rise by 10 to 15% from ff_cold to ss_hot.

Three terms of the form dV/R were tried in the reference current of the
replica drain: nb less the gate-source voltage of a low-density device, a
driven weak-inversion pair at a width ratio of 8, and a self-biased beta
multiplier. Each gave the same current at ss_hot and ff_cold within 4%
(bias_loop operating points, for example 15.7 and 16.4 uA for the beta
multiplier). The drop across the source resistor rose by only 1.37 to 1.41
between the corners, because its devices sit in moderate inversion, while
the resistor itself is 1.41 times higher at ss_hot (res high, 125 C) than at
ff_cold (res low, -40 C). A term deep in weak inversion would reach about
1.2, but at a few uA its devices would take well over 80 ns to start.

The switch copy under the replica is now 1/32 of the tail switch instead of
1/4. Its drop grows where the switch is weak (slow process, high
temperature, low supply), for the same reasons that shorten the pair's
conduction, and it raises the pair's gate drive there. A MOS on-resistance
does not follow the resistor corner, so the term keeps its sign at the
crossings of passives against transistors. Upconvert now gives -9.13 dB at
ss_hot and -4.67 dB at ff_cold.
