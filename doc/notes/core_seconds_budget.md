# Core-seconds of the check, and a budget for the macro at the top level

The specification aims the whole check at 30 minutes on 8 cores. The top
level is still simulated from its schematic with the six blocks extracted
one by one, and moving the top-level benches onto the extracted macro
makes their runs longer. This note gives what each bench took in a CI run
alone, and a target for each that leaves a tenth of the 30 minutes spare.

## 1. Measured

The CI run of dab223a ran alone on a clean clone (empty HOME, CI=true), with
the top-level configuration on 8 cores and the seven block configurations
one after another beside it on 2. Each figure below is the sum of the wall
times of a bench's runs at a corner (nominal and three mismatch samples for
the system bench), taken from the times of each command's .cmd and log files
in build/signoff/NAME. Every run has one ngspice thread, so a run's wall
time is its core-seconds, but for the flow bench's OpenROAD and the model
bench's own sub-runs, which are counted by their wall time too.

| Configuration | Bench | tt | ss_cold | ss_hot | ff_cold | Sum |
|---|---|---|---|---|---|---|
| caeltone | system (4 runs a corner) | 849 | 921 | 962 | 1069 | 3801 |
| caeltone | recal | 261 | 277 | 252 | 274 | 1064 |
| caeltone | chain | 159 | 162 | 153 | 157 | 631 |
| caeltone | sense | 148 | 146 | 142 | 138 | 574 |
| caeltone | startup | 92 | 90 | 91 | 93 | 366 |
| caeltone | model | 65 | 72 | 63 | 61 | 261 |
| caeltone | flow | 123 | | | | 123 |
| caeltone | upconvert | 21 | 22 | 22 | 30 | 94 |
| caeltone | decide | 21 | 19 | 21 | 20 | 80 |
| caeltone | gate_dc | 11 | 10 | 11 | 14 | 45 |
| caeltone | logic | 23 | | | | 23 |
| caeltone | preamp_start, bias_loop, preamp_loop | 7 | 7 | 7 | 7 | 28 |
| caeltone | faults (model at four corners, logic) | | | | | 217 |
| caeltone | cells and other commands | | | | | 6 |
| sense | sense_settle | 161 | 145 | 177 | 182 | 665 |
| comparator | decide | 44 | 42 | 45 | 44 | 176 |
| macro | upconvert | 30 | 25 | 29 | 25 | 110 |
| mixer | upconvert | 25 | 28 | 19 | 18 | 90 |
| dac | dac | 2 | 4 | 5 | 2 | 13 |
| bias | bias_start | 5 | 2 | 5 | 3 | 15 |
| preamp | preamp_loop | 2 | 3 | 3 | 1 | 10 |
| block configurations | faults, DRC, LVS, pex, cells | | | | | 145 |
| all | | | | | | 8533 |

The run-time table that the CI run of dab223a printed summed to 8642
core-seconds, because it also counted the fault runs' enclosing commands,
whose runs stand in the table on their own; scripts/runtimes.py now leaves
a command that holds runs in folders below its own out of the sum, and
gives 8528 for that run. The table above (8533) leaves out every command
in a fault's own folder, its build among them, and keeps the cell checks
whole; the script keeps the builds and leaves out the cell checks'
commands that hold a netlist match in a folder below them. The two differ
by 5 s. A second run of .ci/run, in
the working tree of e55802d and alone, took 1186 s for the check and 9404
core-seconds, about a tenth more than the first, with every figure the
same. The check took 1131 s, so the runs
kept 7.5 cores busy on average. The system bench alone is 45% of the
core-seconds; the block configurations ended about ten minutes after the
start, beside the top level.

## 2. Budget for the macro at the top level

A tenth spare leaves 1620 s of the 30 minutes, of which install, build and
pytest took 20 s in that run. At 7.5 busy cores the check may then take
about 12,000 core-seconds. The system runs on Magic's extraction of the
macro took about 15% longer than on the blocks (design review of the drawn
macro); the macro's reduced netlist has the same 101 transistors as the six
reduced blocks together and 2086 fF of wiring against about 1,770 fF, so
the targets below allow 15% more for each bench that instantiates the top
level, and hold every other bench at its measured figure.

| Bench | Measured | Target |
|---|---|---|
| system | 3801 | 4370 |
| recal | 1064 | 1225 |
| chain | 631 | 725 |
| startup | 366 | 420 |
| upconvert (top level) | 94 | 110 |
| every other run of the check | 2577 | 2577 |
| all | 8533 | 9427 |

The targets sum to 9427 core-seconds, about 1,260 s at 7.5 busy cores,
inside the 1620 s with about 360 s to spare. The longest single run, a
system run at ff_cold of up to 284 s (about 330 s on the macro), sets the
shortest the check can be, far under it. Nothing here asks for a row,
corner or sample to go, for other LO edges or for a longer maximum step.

What was not measured: the runs on the macro's reduced netlist. The 15% is
Magic's netlist against the blocks' Magic netlists, and the first runs on
the macro in CI will replace it.
