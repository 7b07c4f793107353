# Preamp gates loaded unequally by the storage wiring

After the amp track moved away from the gn line, the decide bench on the
extracted preamp and comparator made no wrong decision at any of the four
corners, but the preamp output still sat off balance by -2.0 mV at ss_cold,
-1.95 mV at ss_hot and +1.8 mV at ff_cold, against at most 0.35 mV on the
schematic. The sign follows vr against the sense common mode. The plates
step from vr to the inputs as amplifying starts, and each gate takes a share
of that step set by its storage capacitance over its total.

The extraction gave gp 1.07 fF more to vss than gn. Swapping the rows of the
ABBA stack moved 2 fF of it to gn, so the two end rows carried about 2 fF
more than the middle ones, and the gate lines gave gn about 1 fF more, since
only gn ran beside the vss line over the logic tracks. The gn riser was also
shorter than the gp riser.

Each MIM is now four 22.2 by 5.55 um quarters in ABBABAAB order, which puts
one end row on each side. Every quarter has its own stubs from full-height
risers on its side, a second vss line runs under the gate lines, and the gn
line runs as far left as the gp line runs right. The gates now differ by
0.2 fF to vss and 0.47 fF in all, and the output offsets of the same runs are
-0.39 mV at tt, -0.87 mV at ss_cold, -0.42 mV at ss_hot and -0.18 mV at
ff_cold, under 50 uV at the input.
