# Gain window of -8 to -5.3 dB does not close on the replica bias

The gain window asked for by the architecture (section 9.1) is -8 dB, the
stretch row, up to -5.3 dB, which keeps the PSD peak 2 dB under its row.
That is 2.7 dB for process, supply, temperature, passives and the
difference between benches together. The terms below were measured with
the upconvert bench on the cell as it stands (`signoff sim
crossings/crossings.toml upconvert --corner ... --samples 0`, 2026-12-23,
mixer, dac and sense extracted, run folders /tmp/runs/base_up and
/tmp/runs/L_vdd). The gain follows the pair current at about 8 dB per
natural log unit at every corner (reference-branch width swept by 0.8 and
1.25), so a current ratio converts to a gain difference.

| Term | Case | Gain difference |
|---|---|---|
| process at equal current, -40 C | ff against ss, both at 1.62 V, passives crossed | 1.75 dB |
| supply | 1.62 V against 1.98 V, every process | 0.48 to 0.58 dB |
| passives | res and cap high against low, ss and ff at -40 C | 0.30 to 0.41 dB |
| benches | system against upconvert at ss_hot | 0.09 dB |
| sum at -40 C with equal currents | | 2.6 to 2.8 dB |

The sum uses the whole window before any error of a temperature law is
counted. The budget therefore closes only if the bias also senses the
process and makes the pair current at ff, 1.98 V and -40 C lower than at
ss, 1.62 V and -40 C. Today it does the opposite: 1.219 mA at
ff_cold_phigh against 1.012 mA at ss_cold_plow, which adds 1.05 dB and
leaves the cold corners 3.3 dB apart (-4.19 against -7.52 dB). A bias that
holds gm against a res_high_po strip does not help either, because the
strip alone moves by 3.0 dB between ss_hot and ff_cold.

## Attempts

Each attempt below was a scratch copy of circuits/bias.spice run at the
eight corners of crossings/crossings.toml. In the scratch copy xmxs was 17
instead of 18 um wide and carried a near-zero-length res_high_po in its
source, so its reference current read 19.2 uA at tt, a few percent under
the cell's. kx scales the widths of xmxs and xmcgs. Figures are conversion
gain from the upconvert bench.

| Attempt | Change | Best figures | Why it fails |
|---|---|---|---|
| 1 | switch copy 1 um instead of 2 um | kx 1: -1.31 dB (ff_cold_phigh) to -5.32 dB (tt_hot); kx 0.8: -4.80 to -9.07 dB | the cold spread falls to 2.8 dB only while the pair runs at 1.7 to 2.3 mA; scaled back to today's current it returns to 3.2 dB |
| 2 | longer switch copy, 0.2 to 0.5 um | l 0.25 um, kx 0.95: ss_cold_plow -8.17, ff_cold_phigh -4.44, tt_hot -8.87 dB | hot rises 1.5 to 1.7 dB against cold, but the larger drop multiplies the current more at ff, so the cold spread grows to 3.7 to 5.7 dB |
| 3 | switch copy gated from vbp, one pmos drop under vdd | ss_cold and ss_cold_plow run away to 8.5 mA | the copy barely conducts at ss and 1.62 V |
| 4 | res_high_po in the sources of xmxs and xmcgs | reference current +7% from 27 to 125 C at tt | most of the movement follows the resistor corner |
| 5 | weak-inversion pair over res_high_po added to the reference (pfet 20/0.5 and 400/0.5) | +7% from 27 to 125 C at tt, +22% from -40 to 125 C at ss | the resistor's own coefficient eats most of the PTAT term, and the resistor corner moves it by 20%; even as the whole reference it lifts tt_hot by about 0.5 dB |
| 6 | replica at half or double width, kx rescaled | cold spread 8.9 dB (half) and about 8 dB (double) | today's density is near the best point |
| 7 | n-diffusion over res_high_po in the reference ratio | ratio +8.4% from 27 to 125 C at tt | the ratio moves 7% with the MOS corner and 9% with the resistor corner, both the wrong way |
| 8 | subthreshold device 77 mV under nb, fed through a res_high_po drop | +16% from 27 to 125 C at tt, +49% from -40 to 125 C at ss | its current moves 45% with the resistor corner |

The bias is left as it was. Its figures are the best on record: -9.20 dB
worst (tt_hot) and -4.19 dB best (ff_cold_phigh) at the crossings, and
-8.96 dB worst (ss_hot) at the corners, so conversion_gain_stretch stays
missed at ss_hot. The next step would be a process-sensing term in the
reference current whose sign opposes the pair's gm/Id at equal current.
Earlier attempts at a temperature term are in the note on the flat replica
temperature term.
