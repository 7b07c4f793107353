# Feedthrough drift with a restored code

Written by make drift on 2026-12-23. At each corner the recal bench
(12 mV offset at bbp) was run twice with nominal devices. The first run is at 27 C
with the corner's process and supply and load low, so the power-up search finds
the code, which is held and measured at 27 C and then recalibrated. The second
run is at the corner's own temperature with that code restored through load,
held and measured, then recalibrated and measured again. The commands were
`signoff sim signoff/caeltone.toml recal --corner CORNER --samples 0 --at temp=27 --at load=0`
and `... --at code_in=CODE`, 4 corners at a time.

## 1. Results

The following table gives the feedthrough relative to the 4.5 GHz sideband.

| Corner | Code at 27 C | At 27 C (dBc) | Held at the corner (dBc) | After recal (dBc) | Code after recal | Recal cycles | Exit status |
|---|---|---|---|---|---|---|---|
| tt | 50 | -48.32 | -48.36 | -48.47 | 50 | 51 | 0, 0 |
| ss_cold | 50 | -45.94 | -43.36 | -43.36 | 50 | 51 | 0, 0 |
| ss_hot | 50 | -45.94 | -47.98 | -41.35 | 49 | 51 | 0, 0 |
| ff_cold | 50 | -49.94 | -51.13 | -50.88 | 50 | 51 | 0, 0 |

## 2. Failures

Every run ended with exit status 0 and printed every figure.
