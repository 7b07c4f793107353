# Preamp amplify cycle settles to 81% at the strobe

A scratch deck of the first-cut preamp and comparator at tt (plain ngspice
with the tt header of a signoff run, a 5 mV step at the inputs, az falling
20 ns before the strobe and held low) read 139 mV at the strobe against
172 mV after 200 ns, 81% settled, a gain of 28 at the strobe and 34 when
settled.

The outputs saw about 187 kohm (the 300 kohm sense resistors with the output
resistance of pair and loads) into about 85 fF, of which the comparator's
input pair is about a third. The time constant was near 16 ns.

The pair current is now about 50 uA a side, with the pair 36/0.5 um, tail
and enable switch 32 um wide and the loads 20/2 um on nb, and the sense
resistors are 110 kohm a side. The gain stays near 30 at tt while the
time constant falls near 5 ns. The decide testbench now reads the last
slot's difference at the strobe against the same output 85 ns later.

The following table gives that ratio and the gain at the strobe
(`signoff sim signoff/caeltone.toml decide --corner CORNER --out
/tmp/runs/pre_decide2_CORNER`).

| Corner  | Settled at strobe | Gain at strobe |
|---------|-------------------|----------------|
| tt      | 0.978             | 29.3           |
| ss_cold | 0.993             | 24.3           |
| ss_hot  | 0.960             | 25.8           |
| ff_cold | 0.991             | 30.2           |

ss_hot stays about 4% short because the res_high_po and MIM corners raise
the output time constant there. The loads mirror nb at L = 2 rather than
L = 4, so their gate area on nb (80 um2) stays at the first cut's value.
