# Run time of the chain, sense and start-up testbenches

The chain, sense and start-up testbenches simulated more time than their
figures read. Each was shortened without moving a reading that a row judges.

| Testbench | Change | Simulated time |
|---|---|---|
| chain | The slot at code 32 was dropped, because its decision was never read. Codes 48, 16, 33 and 31 now start at 130 ns, so the slot at code 48 holds the first strobe after the supply, as the search's own first slot does. Six unused saved nodes were dropped. | 832 ns to 692 ns |
| sense | The next code step follows each reading at once (121 ns in place of 140 ns), and the first step is at 140 ns in place of 160 ns. | 561 ns to 503 ns |
| startup | The supply run ends at 180 ns in place of 500 ns. A second run of 260 ns for the wake was added. | 500 ns to 180 ns plus 260 ns |

A maximum step of 10 ps in place of 5 ps was tried on the sense testbench.
It moved the sense phase by 0.75 deg at tt and at ss_hot (9.34 to 8.60 deg
and 4.15 to 3.39 deg), where the margin to 0 deg is 4 deg, so the step stays
at 5 ps.

## 1. Figures

The start-up figures are identical to 0.01 ns with runs of 180 ns and 500 ns
at tt, ss_cold and ss_hot, with the new sense cell (ss_cold: nb 27.52, vcm
46.77, vref 63.27, iref 27.27, gates 41.52, sense 39.02 ns). The 500 ns runs
were made with `--at tstop=500n`.

The sense figures with the new sense cell and the old and new timing agree
to five digits at tt. At ss_hot sense_lsb_mv (0.48609 mV), sense_down_mv and
sense_carry_mv agree, sense_phase_deg reads 4.20 against 4.17 deg, and
sense_up_mv reads 0.4813 against 0.4848 mV, because the code 32 reading is
now taken 110 ns after the supply ramp instead of 130 ns.

The chain decisions are unchanged. The sense and preamplifier outputs at the
strobes, with the new sense cell and the old and new testbench, are listed
below in mV. Only the slot at code 48 moves, because it now follows the
supply instead of a slot at code 32.

| Figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| chain_wrong | 0 | 0 | 0 | 0 |
| sense48_mv | 7.567 | 7.570 | 7.165 | 7.167 |
| sense16_mv | -8.175 | -8.175 | -7.624 | -7.624 |
| chain_sense33_mv | 0.4098 | 0.4098 | 0.3984 | 0.3984 |
| chain_sense31_mv | -0.6338 | -0.6338 | -0.5207 | -0.5207 |
| chain_pre33_mv | -7.533 | -7.533 | -7.039 | -7.039 |
| chain_pre31_mv | 11.588 | 11.588 | 9.181 | 9.181 |
| pre_cm (V) | 0.7287 | 0.7287 | 0.6759 | 0.6759 |

## 2. Run time

Wall times of single runs, one ngspice thread each, on a shared machine.

| Testbench | Corner | Before | After |
|---|---|---|---|
| chain | tt | 288 s | 261 s |
| chain | ss_hot | 288 s | 266 s |
| sense | tt | 276 s | 255 s |
| sense | ss_hot | 286 s | 275 s |
| startup | ss_cold | 281 s | 159 s |
| startup | ss_hot | 269 s | 170 s |

Every run used the new sense cell, and the start-up times on both sides
include the wake run. The runs before used the previous timing of each
testbench. The runs were:

    signoff sim signoff/caeltone.toml chain --corner tt,ss_hot --samples 0 -j 2 --out /tmp/runs/C_chain_old
    signoff sim signoff/caeltone.toml sense chain --corner tt,ss_hot --samples 0 -j 1 --out /tmp/runs/C_after
    signoff sim signoff/caeltone.toml sense --corner tt,ss_hot --samples 0 -j 2 --out /tmp/runs/C_sense_old
    signoff sim signoff/caeltone.toml sense --corner tt,ss_hot --samples 0 -j 1 --out /tmp/runs/C_after_sense
    signoff sim signoff/caeltone.toml startup --corner ss_cold --samples 0 -j 1 --at tstop=500n --out /tmp/runs/C_startup500_ss_cold
    signoff sim signoff/caeltone.toml startup --corner ss_hot --samples 0 -j 1 --at tstop=500n --out /tmp/runs/C_startup500_ss_hot
    signoff sim signoff/caeltone.toml startup --corner ss_cold,ff_cold --samples 0 -j 2 --out /tmp/runs/C_startup_corners
    signoff sim signoff/caeltone.toml startup --corner ss_hot --samples 0 -j 1 --out /tmp/runs/C_startup_ss_hot
