# Sense vref charged slowly through its divider

The switch side of the sense mixer is biased at vref, near 0.5 V, from a
divider of res_high_po that sense_en cuts at its lower end. The first cut's
divider had about 72 kohm of Thevenin resistance. vref charges the two
0.5 pF filter capacitors through the 4 kohm bias resistor, the switch and
the 4 kohm filter resistor at half duty, so it saw about 1.3 pF and a time
constant near 96 ns at tt. It was still rising from 0.41 V to 0.53 V across
the first slot's auto-zero of the system testbench.

## 1. Change

The divider now has a Thevenin resistance of 10 kohm. The time constant with
the filter path is about 21 ns at tt and 28 ns at ss_hot. The enable switch
is widened so that its on-resistance stays a 1% share of the lower leg.

The divider sizes are listed in the following table.

| Device | Size | Value at tt |
|---|---|---|
| xrtop | res_high_po, w = 1 um, l = 109.5 um | 36.0 kohm |
| xrbot | res_high_po, w = 1 um, l = 40.8 um | 13.6 kohm |
| xmref | nfet_01v8, w = 4 um in 2 fingers, l = 0.15 um | about 210 ohm |
| xcref | cap_mim_m3_1, 10 um by 10 um | about 0.2 pF |

vref is 500 mV at tt and 451 mV at ss_hot, and the divider draws 36 uA at
tt and 27 uA at ss_hot while sense_en is high. With sense_en low it draws
0.13 nA at ss_hot (operating point of the cell alone, 125 C).

## 2. Settling

vref is a common-mode node, so it is judged on the sense output. The
tolerance is a quarter LSB of sp - sn (0.09 mV) within 80 ns of the end of
the supply ramp. The settle testbench prints the time that vref needs to
stay within 1 mV (`vref_settle_ns`) and the time that sp - sn needs to stay
within 0.09 mV (`zero_settle_ns`), both with code 32 held and both averaged
over 1 ns to remove the 4 GHz ripple (about 10 mV peak to peak on vref).

The settle testbench gave the following figures with a wait of 990 ns.

| Corner | vref | vref to 1 mV | sp - sn to 0.09 mV | settle_cycles | slot_settle_cycles |
|---|---|---|---|---|---|
| tt | 500.0 mV | 230 ns | 0 ns | 1.78 | 2.05 |
| ss_cold | 449.6 mV | 531 ns | 0 ns | 2.24 | 2.59 |
| ss_hot | 451.3 mV | 332 ns | 28 ns | 2.52 | 2.91 |
| ff_cold | 549.2 mV | 40 ns | 28 ns | 1.29 | 1.48 |

A time of 0 ns means that sp - sn never left its tolerance after the ramp.
The runs were made with:

    signoff sim signoff/caeltone.toml sense_settle --corner CORNER --samples 0 --out /tmp/runs/sense_sense_settle_f_CORNER

The 1 mV figure of vref is far longer than its own time constant. The
preamplifier's plate reference vr follows the sense common mode through
50 kohm a side into the 2 pF of its storage plates, and that charge is drawn
through the sense filter path and the divider. 80 ns after the ramp vref is
therefore still about 4 mV low at tt and 7 mV low at ss_hot, and it comes
within 1 mV only after a few hundred nanoseconds. The divider is a quarter of that charge path,
so lowering it further would not shorten the tail much.

The tail does not reach the sense output. A run with code 48 held from the
start (16 LSB off balance, about 6 mV at the sense output) showed the
following errors of sp - sn against its value at 800 ns.

| Time after the ramp | tt | ss_hot |
|---|---|---|
| 60 ns | -0.008 mV | 0.352 mV |
| 70 ns | -0.020 mV | 0.120 mV |
| 80 ns | -0.021 mV | 0.032 mV |
| 140 ns | -0.015 mV | -0.024 mV |

The sense gain moves by 0.4% over the vref tail at ss_hot, about 0.02 mV at
16 LSB, and what is left at 60 to 70 ns at ss_hot is the settling of the gate
pole and the filter after nb and vcm. That run was made with the code step of
the settle testbench moved to the ramp and its wait cut to 390 ns:

    signoff sim signoff/caeltone.toml sense_settle --corner ss_hot --samples 0 --out /tmp/runs/sense_hold48_ss_hot
    signoff sim signoff/caeltone.toml sense_settle --corner tt --samples 0 --out /tmp/runs/sense_hold48_tt
