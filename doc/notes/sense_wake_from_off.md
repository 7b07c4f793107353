# Sense path wake from off

A recalibration raises sense_en and az together and must wait until the
sense path has woken before the first slot's auto-zero. While the sense path
is off, the filter inputs, sp and sn, the preamplifier's storage plates and
its pair gates float, and over a long off time they leak towards vss. The
start-up testbench therefore makes a second run in which sense_en and az
stay low through the supply ramp, so these nodes start near 0 V, and rise
100 ns after the ramp's end. The plates then draw their whole charge through
the sense path, which is the slow case.

## 1. Figures

Each time is the last LO-period sample outside its tolerance, less the time
at which sense_en crosses half the supply. The final value is the mean over
the last 20 ns of the 260 ns run. The wake figure (`wake_ns`) is the latest
of the following times.

| Node | Tolerance |
|---|---|
| vref | 1 mV |
| sense output, sp - sn | 0.12 mV |
| sense common mode | 1 mV |
| plate reference vr | 1 mV |
| plate common mode | 1 mV |
| preamplifier output common mode | 5 mV |

The following figures were read with the sense cell extracted.

| Corner | vref | sp - sn | common mode | vr | plates | output | wake_ns |
|---|---|---|---|---|---|---|---|
| tt | 53.2 | 45.9 | 67.2 | 62.7 | 65.2 | 5.7 | 67.2 |
| ss_cold | 63.5 | 64.5 | 81.8 | 87.0 | 90.8 | 18.3 | 90.8 |
| ss_hot | 70.6 | 66.8 | 90.6 | 82.1 | 87.3 | 6.8 | 90.6 |
| ff_cold | 39.4 | 33.9 | 49.2 | 50.4 | 51.7 | 6.7 | 51.7 |

All times are in ns. The runs were made with:

    signoff sim signoff/caeltone.toml startup --corner tt --samples 0 -j 1 --out /tmp/runs/C_startup_tt
    signoff sim signoff/caeltone.toml startup --corner ss_hot --samples 0 -j 1 --out /tmp/runs/C_startup_ss_hot
    signoff sim signoff/caeltone.toml startup --corner ss_cold,ff_cold --samples 0 -j 2 --out /tmp/runs/C_startup_corners

The worst case is 90.8 ns, so a wait of four 20 ns cycles before the first
auto-zero slot is too short and five cycles (100 ns) are needed. The row
start_up_wake holds the figure to at most 100 ns.
