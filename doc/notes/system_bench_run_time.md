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
