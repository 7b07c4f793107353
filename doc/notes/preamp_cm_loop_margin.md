# Preamp common-mode loop margin was never measured

The first preamp_loop testbench injected antiphase currents at op and on, so
it measured only the differential loop. The common-mode loop runs from the
outputs through the sense resistors to the tail gate, and a hand estimate
gave it about 38 deg at tt, on the assumption of a loop gain near 40.

The preamp is now a core subcircuit that brings out both sides of each
break, and a wrapper that joins them. The testbench breaks the differential
loop between each hold switch and its pair gate and the common-mode loop
between the sense junction and the tail gate, and applies Middlebrook's
double injection at each break in turn. A whole preamp beside the broken
core checks that the operating point is the same. The same method in a scratch deck
on the first-cut netlist (plain ngspice with the tt models of a signoff run)
gave a common-mode loop gain of 2.4 with 99 deg of margin, and a
differential loop gain of 38 with 106 deg.

The tail carries the whole pair current with only 0.15 to 0.2 V across it,
so it works in triode. Its gm over its output conductance, which is the
common-mode loop gain, stays near 2 in the first cut and near 1.1 in the
present one. The loop crosses unity at a few MHz, well below the sense
junction's pole, so no capacitor is placed across the sense resistors. Such
a capacitor would load the outputs differentially and slow the amplify
cycle.

The following table gives the margins of the present preamp.

| Corner  | Differential loop gain | pm_diff_deg | Common-mode loop gain | pm_cm_deg |
|---------|------------------------|-------------|-----------------------|-----------|
| tt      | 35.4                   | 125.2       | 1.11                  | 162.2     |
| ss_cold | 29.1                   | 101.6       | 1.08                  | 167.2     |
| ss_hot  | 30.9                   | 101.4       | 1.10                  | 163.0     |
| ff_cold | 37.1                   | 112.5       | 1.13                  | 160.8     |
