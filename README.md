# Caeltone

Caeltone is a low-power UWB impulse-radio upconverter IP on SKY130. A
differential sigma-delta bitstream at the gates of an nfet_01v8 pair is
chopped by one LO-driven tail switch at 4 GHz, and the drain current drives a
100 ohm antenna through bond wires. At every power-up a six-bit
successive-approximation search senses the residual LO feedthrough at the
drains, trims the offset of the pair with a current DAC, and then powers the
sense path down.

## 1. Block diagram

```
  bbp ──┬──C──┬─────────────┐                               VDD (package)
        └─Rb──┤ gp        ┌─┴─────────────┐  outp   pad  choke ─┘ └─ choke
              │           │ mixer         ├───┬────■────bondwire──┐
  vcm (out, baseband      │ M1/M2 pair    │   │    outn           antenna
   common mode)           │ M3 tail (lo)  ├───┼─┬──■────bondwire──┘ 100 ohm
  bbn ──┬──C──┬───────────┤               │   │ │
        └─Rb──┘ gn        └───────────────┘   │ │
     ▲ dac d[5:0] (units sink through Rb)      │ │
     │                                   ┌────┴─┴────┐ lo (same node as M3)
  cal_search (SV) ◄── cmp ── comparator ◄ preamp ◄ sense (mixer + RC)
     clk 50 MHz, rst_n        strobe        az
```

The gate resistor Rb runs from each baseband input to its gate, in parallel
with the coupling MIM, so a held bit level reaches the gates. The baseband
driver must centre its outputs on vcm, which the replica bias sets.

| Cell | Ports | Contents |
|---|---|---|
| mixer | bbp bbn gp gn lo outp outn vss | coupling MIMs, M1/M2 pair (ABBA, dummies), M3 tail switch |
| bias | iref vcm nb vdd vss | replica of one pair device over a 1/32 tail-switch copy with the DAC's mid-code drop, vcm decoupling, native-follower nb buffer |
| dac | bbp bbn gp gn d5..d0 nb vdd vss | res_high_po gate resistors, binary current units, 32-unit reference on gn |
| sense | outp outn lo en sp sn vdd vss | AC coupling, LO-driven switches, enable switches, res_high_po and MIM filter |
| preamp | sp sn az en op on nb vdd vss | single-stage PMOS amplifier with input offset storage |
| comparator | op on strobe q vdd vss | StrongARM latch and SR latch |
| caeltone | vdd vss lo bbp bbn outp outn iref vcm d5..d0 sense_en az strobe cmp | top level and analog macro, the six blocks joined by straight wires |
| cal_search | clk rst_n cmp recal load code_in[5:0] d[5:0] sense_en az strobe done | SystemVerilog search with recalibration on request and restore at reset, run in ngspice through d_cosim and Verilator |

## 2. Results

Unless another run is named beside it, every figure below comes from one
`.ci/run` on a clean clone of commit dab223a on 2026-12-24 (empty HOME, CI=true, run alone on the machine),
which ran `signoff run` whole on each configuration in `signoff/`. Every
drawn block is simulated from its extracted layout (capacitance only, with
its parallel fingers merged into one instance each) in every configuration,
and the kit's standard cells of the
testbenches from their schematics, which is why signoff still says "met on
the schematic" for most rows. The datasheet (`doc/datasheet.rst`) gives
every row at every corner, and CI prints the whole tables
(`build/signoff/NAME/spec/table.md`) and `signoff/pending`.

The specification's rows, and the project's own, give the following worst
figures.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| main_typical (system gain, tt) | at least -12 dB | -7.57 dB | tt |
| main (system gain) | at least -12 dB | -8.82 dB (-4.50 dB at ff_cold) | ss_hot |
| conversion_gain (upconvert) | at least -12 dB | -8.90 dB (-4.56 dB at ff_cold) | ss_hot |
| lo_feedthrough, 16 runs | at most -25 dBc | -31.9 dBc | ss_hot sample 1 |
| lo_feedthrough_precal (printed) | | -28.7 dBc | ff_cold sample 3 |
| calibration_cycles | at most 48 | 45 | every run |
| supply_current | at most 3 mA | 1.45 mA | tt |
| lo_plus_3fbb | at most -30 dBc | -42.9 dBc | ff_cold |
| psd_peak (model) | at most -41 dBm/MHz | -42.22 dBm/MHz | ff_cold |
| model_agreement | at most 1 dB | 0.05 dB | ss_cold |
| preamp_stability | at least 60 deg | 110.3 deg | ss_hot |
| logic_bench, logic_cases, reset_unknowns | 0, at least 64, 0 | 0, 163, 0 | one corner |
| route_violations, setup and hold slack slow and fast | 0, at least 0 ns | 0; 12.62, 0.241, 15.11, 0.103 ns | flow corners |
| recal_feedthrough (own) | at most -35 dBc | -43.0 dBc | ff_cold |
| recal_cycles (own) | at most 52 | 51 | every corner |
| start_up_wake (own) | at most 100 ns | 91.6 ns | ss_hot |
| chain_decisions, preamp_decisions (own) | 0 wrong | 0 | every corner |
| sense_per_lsb (own) | at least 0.3 mV | 0.49 mV | ss_hot |
| preamp_start_up (own) | at most 100 ns | 90.8 ns | ss_hot |
| start_up_nb, _vcm, _vref, _gates, _sense (own) | at most 80 ns | 32.5, 54.5, 72.5, 47.3, 72.8 ns | ss_hot, ss_cold, ss_hot, ss_hot, ss_hot |
| bias_nb_stability, bias_vcm_stability (own) | at least 60 deg | 69.0, 75.0 deg | ff_cold |
| gate_dc_ratio (own) | at least 0.95 | 1.00 | tt |

The stretch row on conversion gain is missed at ss_hot (-8.90 dB against
-8 dB). With the blocks extracted alone, feedthrough after calibration
misses its stretch row of -35 dBc in ss_hot sample 1 (-31.9 dBc at code
37) and meets it in the other 11 mismatch samples; on the extracted macro
it meets it in every sample at the four corners and misses it in one of
nine at ss, 1.98 V, 125 C (below). Each change to the extracted netlists changes the
mismatch draws of every sample, and the note on the feedthrough stretch draws shows that the
sense path itself puts up to about one LSB between its null and the
antenna's. The model's LO+3fbb lies within 1 dB of the transistors' at the
four corners.

The drawn blocks and their own configurations give the following figures.

| Cell | Own or locked row | Worst figure | Where | Area | DRC, LVS |
|---|---|---|---|---|---|
| mixer | conversion_gain, at least -12 dB | -8.90 dB | ss_hot | 2388 um2 | clean, matched |
| bias (own) | bias_start_up, at most 80 ns | 54.9 ns | ss_cold | 7210 um2 | clean, matched |
| dac | dac_span, at least 13.5 mV | 20.05 mV | ff_cold | 4551 um2 | clean, matched |
| sense | sense_settling, at most 8 cycles | 2.75 | ss_hot | 3577 um2 | clean, matched |
| sense (own) | sense_slot_settling, at most 5 cycles | 3.17 | ss_hot | | |
| preamp (own) | preamp_loop_margin, at least 60 deg | 110.3 deg | ss_hot | 6205 um2 | clean, matched |
| comparator (own) | comparator_decisions, at most 0 | 0 | every corner | 532 um2 | clean, matched |
| caeltone macro (own) | macro_conversion_gain, at least -12 dB | -8.88 dB | ss_hot | 221 by 224 um | clean, matched, LEF |

Each block's configuration simulates the blocks around it extracted too,
so the mixer's gain equals the top-level one. The macro's own row runs the
upconvert bench on the extracted macro, wiring between blocks included
(-7.58 dB at tt against -7.63 dB for the blocks alone). Outside CI, `make
macro` (2026-12-25, `doc/macro_runs.md`) runs the system bench on the
extracted macro. With nominal devices the search ends within one LSB of the
code that nulls the antenna's 4 GHz line at the four corners and at ss,
1.98 V, 125 C: at code 32 at tt, ss_cold and ff_cold (-53.3 to -57.9 dBc
after calibration), and at code 33, 0.9 LSB above the null, at ss_hot and
at ss, 1.98 V, 125 C, where it leaves more feedthrough than it found
(-39.1 and -39.5 dBc after calibration, against -50.4 and -50.2 dBc at
mid-code before it). Its 21 fixed-seed mismatch samples (three at each of
the four corners, nine at ss, 1.98 V, 125 C) end at -34.0 dBc or lower
against the -25 dBc row, and one of them (ss, 1.98 V, 125 C, sample 8)
leaves more than it found (-42.8 dBc before, -34.0 dBc after). The wires
that reach the sense path are drawn alike for its two halves or shielded,
and the note on wires beside the sense path gives the runs that found each
coupling and its mend. Five planted faults stand in the configurations, and each fails
its item: a slip in the bias (the replica at half width in the schematic
and the layout alike, caught by psd_peak through the model) and a logic
slip in the search (the strobe a cycle early, caught by the logic bench)
in `signoff/caeltone.toml`, a slip in the bias (the nb reference at twice
its width in the schematic and the layout alike, caught by the span bench)
and a layout slip (the DAC's unit map
with half the MSB units, caught by LVS) in `signoff/dac.toml`, and a
layout slip in the comparator (one drain strip of the input pair on the
wrong side, caught by LVS) in `signoff/comparator.toml`. The layouts are
drawn in `doc/layout_*.png`.

The search recalibrates on request (`recal`, 51 cycles from the request
edge) and restores a stored code at reset (`load`, `code_in`). The host
must hold the baseband idle at vcm while done is low. While the sense path
is off, a 5 uA divider holds its switch-side reference near 0.5 V, so the
sense switches see at most 1.47 V (ff_cold). The pair's peak drain-source
voltage is 1.90 V at tt and 2.12 V at ff_cold (vds_pair_peak_v). The
drains swing about the supply, so the pair exceeds 1.98 V at a 1.98 V
supply, hot as well as cold and with slow devices too (2.06 V at ss,
1.98 V, 125 C on the macro, `make macro` on 2026-12-25). With the blocks
extracted alone a recalibration ends on code 50 (51 at ff_cold) against
the 12 mV offset, with -43.0 dBc or lower; on the extracted macro it ends
on code 50 or 51 with -43.0 dBc or lower too (`make macro`). The gain window of -8 to -5.3 dB is not
met, and the note on the gain window budget gives the budget and eight
attempts. The crossings are recorded in `doc/crossings.md` (`make
crossings`, 2026-12-23, with bias and preamp then from their schematics),
where every row held, conversion gain reading -9.17 dB at its worst (tt at
125 C), the PSD -41.78 dBm/MHz (ff, 1.98 V, -40 C, passives high) and the
sense output per LSB 0.37 mV (ss, 1.62 V, -40 C, passives low). The whole
check took 1131 s on 8 cores (the whole `.ci/run` 1151 s), within the
30-minute aim, against 3914 s in the CI run of 4fd9f46. Merging the
extracted fingers took a system run from 643 to 918 s to 204 to 284 s, and
the block configurations now run beside the top-level one; the note on
extracted fingers and run time gives the measurements. CI prints the run
time of each bench at each corner and the core-seconds of all runs (8642
as that run printed them, counting the three fault runs' enclosing
commands as well as the runs inside them; 8528 with the script as it is
now, which leaves such commands out of the sum). All eight configurations
ended SIGNOFF PASS. A second `.ci/run` in the working tree of e55802d,
alone, exited 0 with every configuration SIGNOFF PASS and every values.csv
byte-identical to dab223a's; its check took 1186 s and its runs 9404
core-seconds.

## 3. Running it

The project needs the sign-off command `signoff` (installed on the
project's machines), ngspice 45 with XSPICE d_cosim, Verilator, Icarus
Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys,
the sky130A kit under `$PDK_ROOT`, GNU make and Python 3 with numpy, scipy,
pytest, matplotlib and the klayout module. `signoff run` ends with one verdict line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which CI prints.

The main job, the system testbench at the typical corner (one transient that
calibrates and then upconverts), is run on a fresh machine with

    make setup system

and the tests, which run pytest and then `signoff run` whole on each of the
eight configurations in `signoff/` (caeltone, mixer, dac, sense,
comparator, bias, preamp and macro), with

    make setup check

`make setup` installs the Debian and Python packages and stops if a tool that
comes with the machine is missing. `make layout` draws the six blocks and
the analog macro `caeltone` into `build/gds/`, and the macro's LEF into
`build/lef/` (never committed), extracts each with `signoff extract`
(the cells listed in `layout/extract.toml`) and merges the parallel
fingers of each extraction into the netlist that every configuration
simulates (`build/reduced/`, `caeltone/reduce.py`); `make check` draws
them first. `make check` runs the top-level configuration on 8 cores and
the seven block configurations one after another beside it on 2, and
prints each one's output in turn when all have ended. The flow
bench writes the search's routed GDS and LEF to `build/search/`.
`.ci/run` runs `make setup`, builds the d_cosim library from source, runs
`make check`, prints the run time of each bench at each corner with the
core-seconds of all runs, and prints `signoff/pending`. `make drift` runs the recal bench twice at each corner
(the code found at 27 C, then restored and recalibrated at the corner's
temperature) outside CI and writes `doc/drift.md`. `make crossings` runs each block's shortest bench at the
crossing corners outside CI and writes `doc/crossings.md`. `make macro`
runs the upconvert bench at the corners and crossings, the system bench
with nominal devices and fixed-seed samples at the four corners and at ss,
1.98 V, 125 C, and the recal bench at the four corners, all on the
extracted macro outside CI, and writes `doc/macro_runs.md`. `make plots`
runs the system bench at tt and the model bench at the four corners outside
CI and draws the spectrum, calibration and PSD plots of the datasheet
(`doc/datasheet.rst`), whose results tables are written by
`scripts/results_table.py` from a sign-off run.
`python3 scripts/layout_png.py` renders the layout pictures in `doc/` from
`build/gds/`.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block a file |
| layout/ | klayout.db script of the blocks and the analog macro (core.py, one module a block, caeltone.py), and the list of cells that make layout extracts |
| rtl/ | cal_search and its d_cosim wrapper |
| benches/ | ngspice testbenches, the locked package model, the model's block decks (benches/model/) and the logic testbenches (benches/logic/) |
| caeltone/ | spectrum measurement used by the benches' post scripts, the Python model and its bench, and the merge of extracted fingers |
| flow/ | OpenROAD flow of the search on sky130_fd_sc_hd, with its constraints and timing script |
| signoff/ | configurations, locked limits and the pending list |
| crossings/ | configurations of the crossing corners and of the macro runs, run by `make crossings` and `make macro` outside CI |
| scripts/ | run-time table, datasheet tables and plots, layout pictures |
| tests/ | pytest tests of the measurement and the model, and the planted faults (tests/faults/) |
| doc/ | datasheet, architecture changes, design review, crossing and macro runs, plots and notes on design failures |
