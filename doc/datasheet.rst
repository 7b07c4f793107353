.. ---------------------------------------------------------------------------
.. datasheet.rst      Caeltone UWB upconverter datasheet
.. ---------------------------------------------------------------------------

Caeltone UWB impulse-radio upconverter
======================================

1. Description
--------------

Caeltone is a low-power upconverter IP for UWB impulse radio on SKY130. A
differential sigma-delta bitstream at the gates of an nfet_01v8 pair is
chopped by one LO-driven tail switch at 4 GHz, and the drain current drives
a 100 ohm antenna directly through bond wires, with bond-wire chokes to the
supply. At every power-up a six-bit successive-approximation search senses
the residual LO feedthrough at the drains with an LO-synchronous passive
mixer, trims the offset of the pair with a current DAC in the gate path, and
then powers the sense path down.

.. code-block:: text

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

The IP contains the following blocks, one SPICE subcircuit each, and the
search in SystemVerilog.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Block
     - Contents
     - View
   * - mixer
     - coupling MIMs, M1/M2 pair (ABBA with end dummies), M3 tail switch
     - drawn, extracted
   * - bias
     - replica of one pair device over a 1/32 tail-switch copy with the
       DAC's mid-code drop, vcm decoupling, native-follower nb buffer
     - schematic
   * - dac
     - res_high_po gate resistors, 95 binary current units in a
       common-centroid array, 32-unit reference on gn
     - drawn, extracted
   * - sense
     - AC coupling, LO-driven switches, enable switches, res_high_po and
       MIM filter
     - drawn, extracted
   * - preamp
     - single-stage PMOS amplifier with input offset storage
     - schematic
   * - comparator
     - StrongARM latch and SR latch
     - schematic
   * - cal_search
     - successive-approximation search, two-flop reset synchroniser
     - RTL, synthesised and routed on sky130_fd_sc_hd

2. Pins
-------

The top level ``caeltone`` has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - lo
     - input
     - 4 GHz LO, 0 to vdd, drives the tail switch and the sense switches
   * - bbp, bbn
     - input
     - differential baseband, centred on vcm
   * - outp, outn
     - output
     - open drains, to the pads, chokes and antenna wires
   * - iref
     - input
     - 20 uA reference current
   * - vcm
     - output
     - baseband common mode that the driver must use
   * - d5 to d0
     - input
     - DAC code from cal_search
   * - sense_en, az, strobe
     - input
     - sense path enable, preamplifier auto-zero, comparator strobe, from
       cal_search
   * - cmp
     - output
     - comparator decision to cal_search

The search ``cal_search`` has the ports clk (50 MHz), rst_n (asynchronous
assertion, synchronised release), cmp, d[5:0], sense_en, az, strobe and done.

3. Operating conditions
-----------------------

Every figure in this datasheet is taken under the following conditions
unless a section says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Corners
     - tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ss_hot
       (1.62 V, 125 C, passives high), ff_cold (1.98 V, -40 C, passives low)
   * - LO
     - 4 GHz, 0 to vdd, 25 ps edges behind 50 ohm
   * - Baseband
     - 500 MHz tone, each input 600 to 691.2 mV in antiphase about vcm,
       50 ohm source, 91.2 mV differential amplitude at the inputs
   * - Reference
     - 20 uA into iref, 1 Mohm shunt
   * - Clock
     - 50 MHz, 200 ps edges behind 50 ohm
   * - Package
     - each bond wire 5.8 nH with 5.5 ohm and 121 fF at each end, 50 fF pad,
       chokes to the package supply, 100 ohm floating antenna

Conversion gain is the differential sideband amplitude across the antenna
over the differential baseband amplitude at the pair gates.

4. Electrical characteristics
-----------------------------

The specification's rows give the following worst figures over the
corners, from the CI run named in section 5. The source says whether a
figure comes from transistors (mixer, dac and sense extracted) or from the
model.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 14 22

   * - Row
     - Limit
     - Worst figure
     - Where
     - Source
   * - Conversion gain, system bench at tt
     - >= -12 dB
     - -7.61 dB
     - tt
     - transistors, system bench
   * - Conversion gain, system bench
     - >= -12 dB
     - -8.87 dB (-4.45 dB at ff_cold)
     - ss_hot
     - transistors, system bench
   * - Conversion gain, tone at mid-code
     - >= -12 dB
     - -8.96 dB (-4.49 dB at ff_cold)
     - ss_hot
     - transistors, upconvert bench
   * - LO feedthrough after calibration, 16 runs
     - <= -25 dBc
     - -41.7 dBc
     - ss_hot sample 1
     - transistors, system bench
   * - LO feedthrough before calibration (printed)
     - none
     - -27.1 dBc
     - ff_cold sample 2
     - transistors, system bench
   * - Calibration time from reset release
     - <= 48 cycles
     - 45 cycles
     - every run
     - transistors, system bench
   * - LO+3fbb at 5.5 GHz
     - <= -30 dBc
     - -42.9 dBc
     - ff_cold
     - transistors, upconvert bench
   * - Supply current after calibration
     - <= 3 mA
     - 1.44 mA
     - tt
     - transistors, system bench
   * - Peak output PSD, 500 Mb/s PRBS
     - <= -41 dBm/MHz
     - -42.16 dBm/MHz
     - ff_cold
     - model
   * - Model against transistors, conversion gain
     - <= 1 dB
     - 0.08 dB
     - ss_cold
     - model and transistors
   * - Preamplifier phase margin while auto-zeroing
     - >= 60 deg
     - 107.1 deg
     - ss_hot
     - transistors, preamp_loop bench
   * - Logic bench failures, cases
     - 0, >= 64
     - 0 of 134
     - one corner
     - Verilator
   * - Unknown outputs after reset
     - 0
     - 0
     - one corner
     - Icarus
   * - Routing violations, slack at slow and fast
     - 0, >= 0 ns
     - 0, setup 13.59 and 15.37 ns, hold 0.163 and 0.112 ns
     - flow corners
     - OpenROAD, OpenSTA

The stretch rows are feedthrough after calibration at most -35 dBc, which
every run meets (-41.7 dBc at worst), and conversion gain at least -8 dB,
which tt meets (-7.61 dB) and ss_hot misses (-8.87 dB in the system bench,
-8.96 dB in the upconvert bench).

5. Results at every corner
--------------------------

The tables below give every row of every configuration at every corner,
with the limit and the status that ``signoff run`` printed. mixer, dac and
sense are simulated from their extracted layouts (capacitance only) in every
configuration, and bias, preamp and comparator from their schematics with
estimated wire loads. Figures of the model rows come from the model, and
all others from transistors.

.. include:: results.rst

6. Calibration
--------------

During reset the DAC sits at mid-code (100000), the sense path is on and the
preamplifier auto-zeroes. After the two-flop synchroniser the search runs
six slots of seven clock cycles, MSB first, and registers done 45 cycles
after reset release. After done, sense_en falls and the sense path,
preamplifier and comparator draw no current. The slot timing is as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycle of a slot
     - Action
   * - 0
     - new code applied, gates and sense filter start to settle
   * - 0 to 4
     - settling, preamplifier auto-zeroes (az high)
   * - 5
     - preamplifier amplifies (az low)
   * - 6
     - comparator strobed, the trial bit kept when cmp is high

The trace below shows the gate difference through one calibration at tt
(``make plots``, system bench at tt with nominal devices). The pair has no
offset there, so the search walks back to mid-code.

.. image:: calibration.png

The search decides the following at each corner in the CI run named in
section 5. Calibration takes 45 cycles from reset release in every run,
nominal and mismatch samples alike, against at most 48. With nominal
devices the pair has no offset, so the search ends at mid-code and the
feedthrough is the circuit's own (-51.0 dBc at ss_hot to -54.4 dBc at
ff_cold). The mismatch samples (three a corner, fixed seeds) start from
-27.1 to -38.0 dBc before calibration and end at -41.7 dBc or lower
after it, against at most -25 dBc (row lo_feedthrough) and the -35 dBc
stretch row.

The chain bench steps the code one and sixteen LSB either side of balance
and reads the comparator. It decides right at every corner, with the sense
output per LSB at 0.49 mV (ss_hot) to 0.67 mV (ff_cold) and 0.37 mV at the
crossing of ss, 1.62 V, -40 C with passives low. The sense phase reads
4.1 deg (ss_hot) to 19.2 deg (ff_cold).

7. Start-up
-----------

A supply ramp of 10 ns is followed by reset release 83 ns after the ramp
ends in the system bench. The start-up bench brings up the supply with the
code at 48 and times every bias node to its final value.

The start-up bench gives the following settling times from the end of the
supply ramp, in ns, against at most 80 ns (rows of the project's own), with
the preamplifier's output common mode against at most 100 ns (CI run named
in section 5).

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Node, tolerance
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - nb, 1 mV
     - 27.0
     - 27.5
     - 25.8
     - 20.0
   * - vcm, 1 mV
     - 36.0
     - 46.8
     - 40.8
     - 26.5
   * - Sense reference vref, 1 mV
     - 52.8
     - 65.3
     - 73.5
     - 38.3
   * - Gate difference at code 48, a quarter LSB
     - 26.5
     - 41.5
     - 45.0
     - 23.8
   * - Sense output at code 48, 0.12 mV
     - 44.8
     - 37.5
     - 67.3
     - 26.5
   * - Preamplifier output common mode, 5 mV
     - 68.4
     - 61.8
     - 86.5
     - 55.1

The nb buffer loop and the replica loop that sets vcm have at least 67.6 deg
and 72.7 deg of phase margin, both at ff_cold.

8. Supply current
-----------------

The supply current after calibration, LO source excluded, is 1.44 mA at tt
against at most 3 mA, of which the pair draws 1.16 mA. It reads 1.32 mA at
ss_cold, 1.53 mA at ss_hot and 1.49 mA at ff_cold, because the replica bias
holds gm rather than current. The sense path, preamplifier and comparator
draw no current after calibration.

The peak drain-source voltage of the pair is 1.90 V at tt, 1.73 V at
ss_cold, 1.70 V at ss_hot and 2.13 V at ff_cold, above the 1.8 V rating of
nfet_01v8 at tt and ff_cold (section 13). The tail switch sees at most
0.28 V.

9. Output spectrum and PSD
--------------------------

The spectrum below is taken across the antenna after calibration, over
1020 to 1040 ns of the system bench at tt (``make plots``).

.. image:: spectrum.png

The output PSD for a 500 Mb/s pseudo-random bitstream comes from the model
(section 10), which carries the feedthrough line from its own calibrated
residual. The plot below gives the model's PSD at the four corners against
the row's limit (``make plots``).

.. image:: psd.png

The model's figures at each corner are given beside the transistor tone
run that the same bench makes (model bench in the CI run named in section
5; the full list is in the tables of section 5).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - PSD peak, model (dBm/MHz)
     - -45.56
     - -45.03
     - -46.91
     - -42.16
   * - Conversion gain, model (dB)
     - -7.66
     - -7.18
     - -8.95
     - -4.46
   * - Conversion gain, transistors (dB)
     - -7.67
     - -7.11
     - -8.96
     - -4.49
   * - LO+3fbb, model (dBc)
     - -55.6
     - -51.0
     - -56.0
     - -54.0
   * - LO+3fbb, transistors (dBc)
     - -48.3
     - -46.9
     - -53.0
     - -42.9
   * - Feedthrough from the DAC residual, model (dBc)
     - -38.6
     - -38.5
     - -38.1
     - -38.2
   * - Worst residual after the search (mV)
     - 0.68
     - 0.70
     - 0.75
     - 0.66
   * - On-chip capacitance a drain (fF)
     - 106
     - 111
     - 110
     - 106
   * - Noise into the antenna, estimate (dBm/MHz)
     - -101.3
     - -101.7
     - -99.8
     - -101.2

The peak lies in the 1 MHz bin of the carrier at every corner, where the
bitstream's continuum is highest and the residual's line adds to it. The
margin at ff_cold is 1.2 dB. A residual offset of about 2.1 mV after
calibration (about -29 dBc of feedthrough at ff_cold) would use it up, so
the PSD row holds for the residuals that the mismatch samples of the system
bench leave (section 4). At the crossing of ff, 1.98 V, -40 C with passives
high, the model reads -41.84 dBm/MHz with the transistors' gain at
-4.19 dB (recorded in the crossing runs).

10. Model
---------

The model (``caeltone/model.py``) computes the antenna output from the
following terms. Its bench (``caeltone/model_bench.py``) runs each block
simulation at the corner through the sign-off netlist, so the drawn blocks
enter as their extracted netlists, and then runs a transistor tone test of
the whole circuit beside it.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Term
     - Equation or method
     - Block run
   * - Switched product
     - Fourier terms of the small-signal transconductance under LO
       switching, taken from the differential drain current for opposite
       gate steps, so the LO edges are those the tail switch sees
     - ``norton.sp``, drains held at the supply, real LO
   * - gm nonlinearity
     - odd part of the pair's transfer with the tail on, sine harmonics at
       the gate amplitude, compression of the bit levels
     - ``pair.sp``, slow differential ramp
   * - Gate transfer
     - inputs to gates, 1 at low frequency and about 0.85 above the
       coupling corner, applied to the bitstream's spectrum
     - ``network.sp``, AC, tail on and off
   * - Package and on-chip capacitance
     - drain admittance with the package removed gives the chip's
       conductance and capacitance at 4.5 GHz, which load the locked package
       network
     - ``network.sp``, AC, tail on and off
   * - Feedthrough
     - 2 gm V_res abs(Z_A(4 GHz)) over the sideband
     - from the residual below
   * - DAC quantisation
     - six-bit search of 3999 offsets across the DAC span on the 64
       measured levels, worst residual
     - ``dac.sp``, every code for 40 ns
   * - Noise
     - .noise with the tail held on, added to every bin. This is an
       estimate, because ngspice has no periodic noise analysis and its
       devices are silent in transient.
     - ``network.sp``, noise

Conversion gain is abs(Z_A(4.5 GHz)) s1 B1 / (2 A_g), where s1 is the LO
term of the normalised switching function, B1 the pair's output at the tone
and A_g the gate amplitude. The PSD is the power into the antenna in each
1 MHz bin of 3 to 6 GHz for a PRBS-15 (32767 bits, x^15 + x^14 + 1) of
500 Mb/s NRZ with 200 ps linear edges, repeated, so every line of the
sequence is counted. The model departs from the transistors on LO+3fbb,
because its nonlinearity is that of the pair with the tail held on, while
the switched pair with swinging drains distorts more.

11. Search logic
----------------

The search is checked by a Verilator testbench around a behavioural model of
the sense chain, by an Icarus reset test, and by the kit's stock OpenROAD
flow on sky130_fd_sc_hd. Each is a command bench of ``signoff/caeltone.toml``.

The logic figures below come from the CI run named in section 5. They do
not depend on the corner of the analog blocks.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Check
     - Figure
     - Method
   * - Testbench failures
     - 0 of 134 cases
     - offsets from -33.25 to +33.25 LSB in half-LSB steps, each a quarter
       LSB off a decision level, reset released at a different clock phase
       in each case; final code, done at the 45th edge, sense_en with done,
       az and strobe within each slot, code steps at slot edges only
   * - Unknown outputs after reset
     - 0
     - Icarus, reset at power-up with cmp unknown, and again in the third
       slot of a search
   * - Routing violations
     - 0
     - OpenROAD flow, 61 cells after synthesis in a 60 by 60 um core
   * - Setup and hold slack, slow
     - 13.59 ns, 0.163 ns
     - ss_n40C_1v60 with maximum RC, 5% derate
   * - Setup and hold slack, fast
     - 15.37 ns, 0.112 ns
     - ff_n40C_1v95 with minimum RC, 5% derate

No Liberty of the cell library is characterised at 125 C or at 1.62 V, so
the slow corner takes the library at 1.60 V and -40 C, which is slower than
the one at 100 C for these cells, and the fast corner takes 1.95 V at -40 C.

12. Layout
----------

mixer, dac and sense are drawn by one klayout.db script (``make layout``)
and are clean in Magic DRC and the kit's KLayout deck, and match their
schematics in netgen LVS. The pictures are made by
``python3 scripts/layout_png.py`` from the built GDS.

The drawn blocks give the following figures in their own configurations
(``signoff run`` on ``signoff/mixer.toml``, ``dac.toml`` and ``sense.toml``
in the CI run named in section 5). Extracted wiring is the capacitance that
the extraction adds, over every net of the cell.

.. list-table::
   :header-rows: 1
   :widths: 14 20 20 46

   * - Cell
     - Area (um2)
     - Extracted wiring (fF)
     - Arrangement
   * - mixer
     - 2388
     - 239
     - pair ABBA ABBA with end dummies, tail switch of 16 fingers beside
       it, coupling MIMs above and below
   * - dac
     - 4551
     - 492
     - 95 single-finger units 0.42/12 in a common-centroid 5 by 19 array
       inside a ring of 52 dummies, gate resistors in res_high_po
   * - sense
     - 2638
     - 130
     - coupling and filter MIMs in cross-quad, the two switch stacks
       mirrored side by side

.. image:: layout_mixer.png

.. image:: layout_dac.png

.. image:: layout_sense.png

13. Open items
--------------

Every binding row of the specification is met at every corner in the CI
run named in section 5. The following stand open, and
``signoff/pending`` holds the first of them.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Item
     - State
   * - CI time
     - The whole check took 7464 s on 8 cores in the CI run named in
       section 5, against an aim of 30 minutes. The 16 system runs that
       the specification asks for dominate it (1700 to 2200 s each under
       full load). Three attempts to shorten the system bench are recorded
       in the note on its run time.
   * - Drain voltage
     - The pair's peak drain-source voltage is 1.90 V at tt and 2.13 V at
       ff_cold, above the 1.8 V rating of nfet_01v8 and below the plan's
       2.2 V. No row judges it.
   * - Stretch gain
     - Conversion gain at ss_hot is -8.87 dB against the -8 dB stretch
       row, which gates nothing.
   * - Model departures
     - The model's LO+3fbb is 3 to 11 dB below the transistors', because
       its nonlinearity is that of the pair with the tail held on. Its
       noise is an estimate from .noise with the tail held on.
   * - PSD margin
     - The PSD row holds with 1.2 dB at ff_cold (0.8 dB at the crossing of
       ff, 1.98 V, -40 C with passives high). The model's carrier line
       uses the DAC's rounding residual, while the system bench's mismatch
       samples leave up to -47.7 dBc at ff_cold, so the line stays far
       below the continuum.
