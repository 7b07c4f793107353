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
  bbn ──┬──C──┬───────────┤ tuning C      │   │ │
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
| mixer | bbp bbn gp gn lo outp outn vss | coupling MIMs, M1/M2 pair (ABBA, dummies), M3 tail switch, tuning MIMs |
| bias | iref vcm nb vdd vss | 1/40 replica of pair and switch with the DAC's mid-code drop, vcm decoupling, nb |
| dac | bbp bbn gp gn d5..d0 nb vdd vss | res_high_po gate resistors, binary current units, 32-unit reference on gn |
| sense | outp outn lo en sp sn vdd vss | AC coupling, LO-driven switches, enable switches, res_high_po and MIM filter |
| preamp | sp sn az en op on nb vdd vss | single-stage PMOS amplifier with input offset storage |
| comparator | op on strobe q vdd vss | StrongARM latch and SR latch |
| caeltone | vdd vss lo bbp bbn outp outn iref vcm d5..d0 sense_en az strobe cmp | top level, instances only |
| cal_search | clk rst_n cmp d[5:0] sense_en az strobe done | SystemVerilog search, run in ngspice through d_cosim and Verilator |

## 2. Results

The table below gives every row with its worst figure so far, all from the
schematic with estimated wire loads. The system and upconvert figures come
from one `signoff run signoff/caeltone.toml` on 2026-12-22, whose system bench
had finished the four corners and four of the twelve mismatch samples (tt 1
to 3, ss_cold 1) when it was stopped. The block figures come from
`signoff sim signoff/caeltone.toml BENCH --corner C --samples 0` at each of
the four corners on 2026-12-22. A whole `.ci/run` on a clean clone the same
evening ended SIGNOFF OPEN with 22 of 32 rows met and the other ten
pending (model, logic and flow rows not built), with every lo_feedthrough
sample between -38.98 and -78.70 dBc and chain_decisions met at all four
corners. Its check took 4316 s on 8 cores. The CI log holds the whole table
(`build/signoff/caeltone/spec/table.md`). Rows not met stand in
`signoff/pending` with their reason.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| main_typical, main (system gain) | at least -12 dB | -9.10 dB | ss_hot | schematic |
| conversion_gain (upconvert) | at least -12 dB | -9.13 dB (-4.67 dB at ff_cold) | ss_hot | schematic |
| lo_feedthrough | at most -25 dBc | -38.98 dBc | ss_hot | schematic |
| lo_feedthrough_precal (printed) | | -25.9 dBc | ss_cold sample 1 | schematic |
| calibration_cycles | at most 48 | 45 | every corner | schematic |
| lo_plus_3fbb | at most -30 dBc | -45.1 dBc | ff_cold | schematic |
| supply_current | at most 3 mA | 1.43 mA | tt | schematic |
| preamp_stability | at least 60 deg | 101.4 deg | ss_hot | schematic |
| chain_decisions (own) | 0 wrong | 0 | tt | schematic |
| preamp_decisions (own) | 0 wrong | 0 | every corner | schematic |
| preamp_start_up (own) | at most 100 ns | 83 ns | ss_hot | schematic |
| start_up_nb, _vcm, _gates (own) | at most 80 ns | 33, 50, 49 ns | ss_hot | schematic |
| start_up_sense (own) | at most 80 ns | 47 ns from a 250 ns run, 121 ns from a 400 ns run | ss_cold | schematic |
| bias_nb_stability, bias_vcm_stability (own) | at least 60 deg | 66.3, 72.7 deg | ff_cold | schematic |
| dac_span_schematic (own) | at least 13.5 mV | 16.65 mV | ff_cold | schematic |
| sense_per_lsb (own) | at least 0.3 mV | 0.39 mV | ss_hot | schematic |
| sense_settling_schematic (own) | at most 8 cycles | 2.52 | ss_hot | schematic |
| sense_slot_settling (own) | at most 5 cycles | 2.91 | ss_hot | schematic |
| gate_dc_ratio (own) | at least 0.95 | 1.00 | tt, ff_cold | schematic |
| psd_peak, model_agreement | | not built | | model |
| logic and flow rows | | not built | | |

The peak drain-source voltage of the pair is 1.89 V at tt, above the 1.8 V
rating of nfet_01v8, and the system bench prints it at every corner and
sample (vds_pair_peak_v, vds_tail_peak_v). The sense, sense_settle and start-up
figures above were read with the sense bench's wait at 990 ns and before the
last sense change. The start-up bench runs to 250 ns and takes its final
value over the last 20 ns, so at ss_cold its sense figure passes only
because the run is short (finding F2 in `doc/design_review.rst`, open). The calibration chain, the bias loops and the start-up are
described in `doc/architecture.rst`.

## 3. Running it

The project needs the sign-off command `signoff` (installed on the
project's machines), ngspice 45 with XSPICE d_cosim, Verilator, the sky130A
kit under `$PDK_ROOT`, GNU make and Python 3 with numpy, scipy, pytest and
the klayout module. `signoff run` ends with one verdict line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which CI prints.

The main job, the system testbench at the typical corner (one transient that
calibrates and then upconverts), is run on a fresh machine with

    make setup system

and the tests, which run pytest and then `signoff run` whole on each of the
four configurations in `signoff/` (caeltone, mixer, dac and sense), with

    make setup check

`make setup` installs the Debian and Python packages and stops if a tool that
comes with the machine is missing. `make layout` draws mixer, dac and sense
into `build/gds/` (never committed), and `make check` draws them first.
`.ci/run` runs `make setup`, builds the d_cosim library from source, runs
`make check`, prints the run time of each bench at each corner and prints
`signoff/pending`. `make crossings` runs each block's shortest bench at the
crossing corners outside CI and writes `doc/crossings.md`.
`python3 scripts/layout_png.py` renders the layout pictures in `doc/` from
`build/gds/`.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block a file |
| layout/ | klayout.db script of the drawn core (core.py and one module a drawn block) |
| rtl/ | cal_search and its d_cosim wrapper |
| benches/ | ngspice testbenches, and the locked package model |
| caeltone/ | spectrum measurement used by the benches' post scripts |
| signoff/ | configurations, locked limits and the pending list |
| crossings/ | configuration of the crossing corners, run by `make crossings` outside CI |
| scripts/ | run-time table and layout pictures |
| tests/ | pytest tests of the measurement, and the planted faults (tests/faults/) |
| doc/ | architecture changes, design review, crossing runs, layout pictures and notes on design failures |
