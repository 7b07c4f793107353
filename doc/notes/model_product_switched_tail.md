# LO+3fbb of the model through the switched tail

The model took the pair's nonlinearity from its transfer with the tail switch
held on, and its LO+3fbb read 3 to 11 dB below the transistors' (-55.6
against -48.3 dBc at tt and -54.0 against -42.9 dBc at ff_cold, model bench
on the schematic blocks and extracted mixer, dac and sense).

## 1. Cause

The pair does not stop conducting when the tail switch opens. A scratch copy
of the model's switched deck at tt saved the tail node and the lo node, and
a fit of the drain current against the gate voltage at each of 40 LO phases
gave the following. The cubic term is given over the linear one (a3/a1).

| LO phase | Tail node | gm | a3/a1 |
|---|---|---|---|
| lo high, switch on | 22 mV | 13.7 mS | -1.8 V^-2 |
| first 40 ps after lo falls | -10 to 13 mV | 17 to 19 mS | -3 to -8 V^-2 |
| rest of the lo-low half | 45 to 150 mV | 12 to 1.4 mS | -10 to -20 V^-2 |

The falling edge of lo pulls the tail node below ground through the switch's
gate-drain capacitance, and the pair then charges the tail node for the whole
lo-low half. Its current falls as it does, so its transfer compresses within
a few tens of millivolts. The lo-low half carries more of the cubic in the
LO term than the on half (0.039 against 0.016 A/V^3), which the held-on
transfer leaves out.

## 2. Fix

A deck of the model bench (switched) runs the pair with the tail switching
as in the tone run and the drains held at the supply, while the gates ramp
slowly through 240 mV, about 2 mV per LO period. The model takes the LO term
of the drain current over each LO period against the period's mean gate
voltage, keeps its odd part, and drives it with the tone's gate amplitude.
The sideband and LO+3fbb are the first and third harmonics of that term, so
the tail's on-resistance and its waveform over the period enter the product
at their own phase. Conversion gain, the PSD and the feedthrough still use
the switched transconductance and the held-on transfer, as before.

The bench prints model_im3_dbc, transistor_im3_dbc (from its own tone run)
and their difference im3_error_db. Halving the ramp span at ff_cold moved
the model's figure by 0.02 dB.

## 3. Results

The model bench was run at each corner (`signoff sim signoff/caeltone.toml
model --corner CORNER --samples 0 -j 1`, one corner at a time) and at two
crossings (`signoff sim crossings/crossings.toml model`). The table gives
LO+3fbb and the gain agreement. These runs used the bias cell that holds the
pair current rather than its gm (the architecture, section 9).

| Corner | LO+3fbb, model (dBc) | LO+3fbb, transistors (dBc) | Difference (dB) | gain_error_db |
|---|---|---|---|---|
| tt | -47.90 | -48.31 | +0.41 | 0.001 |
| ss_cold | -46.49 | -47.06 | +0.56 | 0.048 |
| ss_hot | -52.15 | -53.14 | +0.98 | 0.041 |
| ff_cold | -43.60 | -43.00 | -0.60 | 0.043 |
| ff_cold_phigh | -43.45 | -42.72 | -0.73 | 0.042 |
| tt_hot | -51.57 | -52.13 | +0.56 | 0.067 |
