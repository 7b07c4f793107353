# lo across one half of the sense moved the calibration off the null

The system bench at tt on the first extracted macro (`make macro`,
2026-12-24) calibrated to code 26 and left -22.5 dBc of feedthrough, against
code 32 and -52.7 dBc with the blocks alone (`signoff sim
signoff/caeltone.toml system --corner tt`, the same day). Before calibration the
feedthrough at mid-code was -54.6 dBc, so the antenna saw no offset that the
blocks alone did not, and the sense path saw one of about six codes.

The macro's lo line reaches the sense switches on metal3 across the west
half of the sense, which holds the n side. Its extraction gave lo 0.147 fF
to the n-side filter node against 0.023 fF to the p side, and 0.157 against
0.107 fF to the switch inputs. Copies of the extracted netlist were run with
couplings taken out, each at tt:

| Couplings taken out | Final code | Feedthrough after calibration |
|---|---|---|
| none | 26 | -22.5 dBc |
| sp and sn to the preamp's own nets | 24 | -20.3 dBc |
| lo to gp and gn | 26 | -22.6 dBc |
| lo to the sense's inner nodes | 33 | -39.1 dBc |
| lo to the sense, gp, gn, outp, outn and sense_en | 32 | -52.6 dBc |

The sense path mixes the lo that reaches one side's filter and switch
input with its own lo, which reads as an offset. The lo line was given an
open stub across the east half, a mirror of its run across the west half,
ending short of the sense_en riser. The extraction then gave 0.147 and
0.146 fF to the two filter nodes, and 0.223 and 0.198 fF to the switch
inputs.

The system bench at tt on the macro then calibrated to code 33 with
-38.2 dBc after calibration and -59.6 dBc before it. The note on wires
beside the sense path traces the rest of that code and its mends, lo
crossing the sense on metal4 over a vss plate among them.
