# Extracted blocks ran three times slower than their schematics

With bias and preamp drawn, the whole check took 3914 s on 8 cores in the
CI run of 4fd9f46, against 2240 s in the CI run of 2e7e9d3 with bias and
preamp from their schematics. The system runs took 643 to 918 s each, and
the recal runs 826 to 890 s.

## Cause

Magic writes every gate finger of a drawn device as a transistor of its
own, and every shorted dummy too. The schematic's 25 um pair instance of
five fingers is five BSIM4 instances in the extraction, and each of them is
evaluated at every time point of a run with 16,000 LO edges. The macro's
extraction holds 410 transistors, 62 of them dummies with drain, gate and
source on one net (58 on vss, 2 on vdd, 2 on the preamp's tail).

## Fix

`caeltone/reduce.py` merges the fingers of each drawn block after Magic's
extraction: fingers of one model, width and length on the same four nets
(drain and source in either order) become one instance with `m` and `mult`
set to their count, with the drain and source areas and perimeters
averaged over them, and the shorted dummies are dropped, as the kit's LVS
does before it compares. Wiring capacitors pass unchanged. `mult` scales
the kit's mismatch term by one over the square root of the count, which is
the spread of the sum of that many independent fingers, so a mismatch
sample draws from the same spread as before, though not the same numbers.
Every configuration now signs off on these netlists (`extracted` in its
library), and signoff's pex check compares each with the schematic and
with Magic's capacitance. `make layout` writes Magic's netlists from
`layout/extract.toml` and the reduced ones into `build/reduced/`.

| Cell | Transistors from Magic | After the merge | Of them, dummies dropped |
|---|---|---|---|
| mixer | 58 | 3 | 2 |
| bias | 72 | 12 | 4 |
| dac | 172 | 32 | 52 |
| sense | 8 | 6 | 0 |
| preamp | 66 | 27 | 2 |
| comparator | 34 | 21 | 2 |
| caeltone (macro) | 410 | 101 | 62 |

## Measured

Each pair of runs was made side by side at tt with nominal devices, one on
Magic's netlists (a scratch copy of signoff/caeltone.toml with
`extracted = "build/extracted/{cell}.spice"`) and one on the reduced ones,
four runs at once on 8 cores beside three system runs at ss_hot
(2026-12-24):

    signoff sim /tmp/caeltone_magic.toml system chain --corner tt --samples 0 -j 2 --out /tmp/runs/magic_tt
    signoff sim signoff/caeltone.toml system chain --corner tt --samples 0 -j 2 --out /tmp/runs/reduced_tt

| Bench | Magic's netlists | Reduced | Figures |
|---|---|---|---|
| system | 480 s | 181 s | code 32 after 45 cycles in both; gain -7.5701 against -7.5699 dB, feedthrough -52.732 against -52.731 dBc, before calibration -55.44 dBc in both, supply current 1.4474 mA in both |
| chain | 366 s | 130 s | the same four decisions, no wrong one; sense and preamp outputs at the strobes equal to four digits (0.32617 and -0.69288 mV, -6.3281 and 11.342 mV) |

The span bench of signoff/dac.toml at tt, with dac and bias extracted,
gave 20.7197 mV on both netlists. The planted faults of signoff/dac.toml
were applied to scratch copies: the reference drawn twice as wide gave a
span of 10.18 mV at tt (row 13.5 mV), and the DAC's array weight slip
failed LVS. That reference slip now changes the layout as well as the
schematic, because the bias is simulated extracted in that configuration
and a schematic alone no longer reaches the simulation.

The three system runs at ss_hot with mismatch on the reduced netlists
(`signoff sim signoff/caeltone.toml system --corner ss_hot -j 4`) took
176 to 184 s each and ended at codes 29 to 37, with -49.3 to -31.9 dBc
after calibration, sample 1 again missing the -35 dBc stretch row as it
did on Magic's netlists (-31.7 dBc in the CI run of 4fd9f46).

## In CI

In the CI run of dab223a, which ran alone on a clean clone with the block
configurations beside the top-level one, the whole check took 1131 s on 8
cores (3914 s in the CI run of 4fd9f46). The 16 system runs took 204 to
284 s each, the recal runs 252 to 277 s, chain 153 to 162 s, sense 139 to
148 s and startup 90 to 93 s, and the block configurations ended about
ten minutes after the start while the top-level one took the whole
check. The runs took 8528 core-seconds (8642 as that run printed them,
before the run-time script stopped counting the fault runs' enclosing
commands beside the runs inside them). Every row held; the stretch rows read as in the
note on the feedthrough stretch draws.
