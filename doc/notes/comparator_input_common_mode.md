# Comparator input pair against the preamp output common mode

In the first system run the preamp outputs sat at 1.02 V and 0.88 V at the
first strobes, where the PMOS pair of the StrongARM has too little
source-gate voltage, and bits 5 and 4 were cleared. An NMOS input pair was
proposed on the assumption that the outputs settle near 0.95 V at tt and
0.85 V at ss_cold.

The operating point of the preamp with nb at its defined value (a 2.5 uA
diode at L = 4, `signoff sim signoff/caeltone.toml preamp_loop` at each
corner) puts the outputs much lower, because the pfet_01v8 threshold is near
1.0 V at tt and 1.12 V at ss_cold and the auto-zeroed pair drops that much
from the tail. The following table gives the settled output common mode.

| Corner  | Output common mode | nfet_01v8 threshold (L = 0.5 um) |
|---------|--------------------|----------------------------------|
| tt      | 0.55 V             | 0.62 V                           |
| ss_cold | 0.26 V             | 0.70 V                           |
| ss_hot  | 0.49 V             | 0.55 V                           |
| ff_cold | 0.67 V             | 0.67 V                           |

An NMOS pair would sit at or below its threshold at every corner, so the PMOS
StrongARM stays. The high outputs of the first system run came from nb and
the preamp's plate reference vr still charging at the first strobes, with
the loads nearly off. The bias cell settles nb within 80 ns, and vr now
settles within about 250 ns (see preamp_vr_start_up.md). The decide
testbench resolves every slot, one LSB of either sign included, at all four
corners with the outputs at these levels.
