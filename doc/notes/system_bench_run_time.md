# System bench run time keeps CI over 30 minutes

The specification's rows on the system bench ask for the four corners and
three mismatch samples at each, so every CI run makes 16 system transients
of 1040 ns. Each takes 1000 to 1700 s under full load, and 8 cores run them
in two waves, so they alone take 35 to 55 minutes. The time goes into the
4 GHz LO: every pulse corner is a breakpoint, and the solver restarts with
small steps at each of the 16,000 corners of the run.

Three changes were tried at tt, each a scratch copy of the bench run with
`signoff sim` beside the unchanged one (2026-12-22, 8 runs at once):

| Change | Run time | Effect on the figures |
|---|---|---|
| none (10 ps maximum step) | 1475 s | reference |
| 20 ps maximum step | 1381 s | LO+3fbb -47.2 dBc against -51.6 dBc |
| no maximum step | stopped at 230 ns | "timestep too small" in a kit buffer |
| LO from a tanh-shaped source, no breakpoints | 997 s | gain -8.14 dB against -7.75 dB |

The maximum step hardly matters, and the smooth LO is a different stimulus
from the real edges that the specification asks for, so none was kept. The
sense_settle bench moved to the sense configuration, and the dac bench to
the dac configuration, so the top-level configuration no longer runs them
twice. CI's own run time stays in `signoff/pending` as unmet.

The CI run of 0f23142, with the model, logic and flow benches and two more
faults in the top-level configuration, took 7464 s for the whole check. Its
system runs took 1570 to 2190 s each, longer than before because the
crossing runs shared the machine during the first wave.

## 1. Solver and truncation tolerance

The log of every system run holds the line "Reducing trtol to 1 for xspice
'A' devices". ngspice cuts the truncation-error tolerance of the whole
circuit from 7 to 1 once any XSPICE device is present, and here those are
only the d_cosim search and its bridges. The device loads took 117 s of
161 s in a 300 ns profile at tt, and the matrix factor and solve 30 s, with
Sparse 1.3 as the solver. The system and recal testbenches now set
`xtrtol=7`, the tolerance of every other testbench here, and use KLU.

The full system run was repeated at tt with each change, five runs at once
on 8 cores (`signoff sim signoff/caeltone.toml BENCH --corner tt`, scratch
copies of the testbench, 2026-12-23).

| Change | Run time | Time points | gain_db | ft_dbc | ft_precal_dbc |
|---|---|---|---|---|---|
| none | 577 s | 209,888 | -7.5773 | -52.30 | -55.36 |
| KLU | 523 s | 209,949 | -7.5773 | -52.30 | -55.36 |
| trtol 7 | 428 s | 150,157 | -7.5766 | -52.62 | -55.41 |
| trtol 7 and KLU | 383 s | 150,157 | -7.5766 | -52.62 | -55.41 |
| trtol 7, 5 ps maximum step | 717 s | 258,281 | -7.6259 | -52.52 | -55.42 |

Calibration took 45 cycles and ended at code 32 in each run, and the supply
current read 1.4464 to 1.4475 mA. The LO+3fbb that the system bench prints
beside the gain (no row judges it there) read -51.5 dBc with trtol 1,
-49.3 dBc with trtol 7 and -48.5 dBc with trtol 7 and 5 ps steps, so it
moves by more than the step does and is not a figure to compare. With trtol 7 and KLU, ss_hot
samples 1 and 2 ended at codes 27 and 33 with -34.09 and -31.12 dBc, as in
the CI run of 07e006f (-34.1 and -31.2 dBc), in 396 and 410 s with seven
runs at once. The recal testbench at ss_hot gave code 49, -41.28 dBc after
recalibration and -13.75 dBc held, 51 cycles, as in that CI run, in 516 s
against 810 to 900 s there.

In the CI run of d1fbb8e, which ran alone on a clean clone, the system runs
took 375 to 476 s and the recal runs 450 to 482 s, and the whole check
2320 s against 3516 s in the CI run of 07e006f. Every row held.
