# Sense vref rose to the supply while the sense path was off

The switch side of the sense mixer is biased at vref from a divider of
res_high_po whose lower leg sense_en cuts. After calibration the upper leg
alone pulled vref, xp and xn to vdd, and the drain swing coupled through the
50 fF MIMs rode on top of it. The sense switches then saw about 2.11 V from
gate to drain at ff_cold, against 1.98 V, the top of the supply range for
which the 1.8 V devices are specified.

## 1. First fix and why it failed

A divider of 24 equal res_high_po strips (w = 0.35 um, l = 14 um, about
360 kohm) was added from vdd to vss with its tap on vref, 7 strips below the
tap, so that its ratio equals the main divider's. An operating point of the
sense cell alone at tt gave vref = 1.657 V with sense_en low, because the main
divider's upper leg (9.3 kohm) stays on vref and outweighs the 100 kohm lower
leg of the hold divider.

## 2. Change

The main divider is now cut at both ends. An nfet of the same size as the
lower switch (w = 4 um in 2 fingers) sits between the upper leg and vref,
where its gate drive is vdd less vref. Its on-resistance of about 400 ohm at
tt is made up by shortening the last upper piece from 6 um to 4.75 um, so
vref at tt is where it was.

Operating points of the sense cell alone (schematic, drains held at vdd
through 1 kohm, lo low) gave the following values.

| Corner | vref before, on | vref on | vref off | Supply current off |
|---|---|---|---|---|
| tt | 523.3 mV | 523.7 mV | 525.0 mV | 5.0 uA |
| ss_cold | 468.5 mV | 465.5 mV | 472.5 mV | 4.2 uA |
| ss_hot | 479.7 mV | 468.7 mV | 472.5 mV | 3.9 uA |
| ff_cold | 567.8 mV | 577.3 mV | 577.5 mV | 6.5 uA |

The hold divider's Thevenin resistance is about 70 kohm against 2.6 kohm for
the main divider, so it moves vref by less than 0.3 mV while the sense path is
on. vref moves by at most 7 mV (ss_cold) when sense_en rises. The on-state
vref moves with the corner by up to 11 mV more than before (ss_hot), because
the upper switch's resistance follows the process and the temperature.

## 3. Layout

The KLayout deck of the kit (capm.10) refuses any poly, li or metal1 under a
MIM, so the hold strips cannot sit under the filter MIMs. They are drawn as
one row below the vss plate, in one shared rpm, psdm and npc window, because
a single 0.35 um strip would give rpm narrower than its minimum width of
1.27 um. vdd comes down the left edge on metal2, the tap rises to the vref
line on metal2 through the 1.5 um gap between the vref MIM and the right
filter MIM (0.5 um from both, as capm.11 requires), and the last strip reaches
the plate on metal3. The upper switch and its own tap sit beside the last
upper strip. The cell grows from about 53 um to about 72 um in height.

Magic DRC, the kit's KLayout deck and netgen LVS are clean:

    signoff run signoff/sense.toml -j 1 --out /tmp/runs/C_sense_signoff
