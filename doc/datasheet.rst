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
     - drawn, extracted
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
     - drawn, extracted
   * - comparator
     - StrongARM latch (PMOS pair AABBBBAA with end dummies) and SR latch
     - drawn, extracted
   * - cal_search
     - successive-approximation search, two-flop reset synchroniser,
       recalibration on request and restore of a stored code
     - RTL, synthesised and routed on sky130_fd_sc_hd
   * - caeltone
     - the analog macro, the six blocks above joined by straight wires
     - drawn, extracted, LEF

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

The search ``cal_search`` has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 50 MHz clock
   * - rst_n
     - input
     - reset, asserted asynchronously, released through two flops
   * - cmp
     - input
     - comparator decision
   * - recal
     - input
     - recalibration request, synchronised by two flops; a rising edge
       while done is high starts a new search, and is ignored otherwise
   * - load
     - input
     - sampled at reset release; high restores code_in with no search
   * - code_in[5:0]
     - input
     - stored, factory or test code for load
   * - d[5:0]
     - output
     - DAC code
   * - sense_en, az, strobe
     - output
     - sense path enable, preamplifier auto-zero, comparator strobe
   * - done
     - output
     - high while the code is final; low during a search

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
figure comes from transistors (every block extracted) or from the model.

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
     - -7.57 dB
     - tt
     - transistors, system bench
   * - Conversion gain, system bench
     - >= -12 dB
     - -8.82 dB (-4.50 dB at ff_cold)
     - ss_hot
     - transistors, system bench
   * - Conversion gain, tone at mid-code
     - >= -12 dB
     - -8.90 dB (-4.56 dB at ff_cold)
     - ss_hot
     - transistors, upconvert bench
   * - LO feedthrough after calibration, 16 runs
     - <= -25 dBc
     - -31.9 dBc
     - ss_hot sample 1
     - transistors, system bench
   * - LO feedthrough before calibration (printed)
     - none
     - -28.7 dBc
     - ff_cold sample 3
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
     - 1.45 mA
     - tt
     - transistors, system bench
   * - Peak output PSD, 500 Mb/s PRBS
     - <= -41 dBm/MHz
     - -42.22 dBm/MHz
     - ff_cold
     - model
   * - Model against transistors, conversion gain
     - <= 1 dB
     - 0.05 dB
     - ss_cold
     - model and transistors
   * - Preamplifier phase margin while auto-zeroing
     - >= 60 deg
     - 110.3 deg
     - ss_hot
     - transistors, preamp_loop bench
   * - Logic bench failures, cases
     - 0, >= 64
     - 0 of 163
     - one corner
     - Verilator
   * - Unknown outputs after reset
     - 0
     - 0
     - one corner
     - Icarus
   * - Routing violations, slack at slow and fast
     - 0, >= 0 ns
     - 0, setup 12.62 and 15.11 ns, hold 0.241 and 0.103 ns
     - flow corners
     - OpenROAD, OpenSTA
   * - Feedthrough after a recalibration, 12 mV offset (own row)
     - <= -35 dBc
     - -43.0 dBc
     - ff_cold
     - transistors, recal bench
   * - Recalibration time from the request edge (own row)
     - <= 52 cycles
     - 51 cycles
     - every corner
     - transistors, recal bench
   * - Sense path wake from sense_en (own row)
     - <= 100 ns
     - 91.6 ns
     - ss_hot
     - transistors, startup bench

The stretch rows are feedthrough after calibration at most -35 dBc, which
with the blocks extracted alone 11 of the 12 mismatch samples meet and
ss_hot sample 1 misses (-31.9 dBc), and which on the extracted macro every
sample at the four corners meets and one of nine at ss, 1.98 V, 125 C
misses (-34.0 dBc, section 12.1),
and conversion gain at least -8 dB, which tt meets (-7.57 dB) and ss_hot
misses (-8.82 dB in the system bench, -8.90 dB in the upconvert bench).
Every figure in this section is from the CI run of commit dab223a on
2026-12-24, which ran alone on a clean clone.

5. Results at every corner
--------------------------

The tables below give every row of every configuration at every corner,
with the limit and the status that ``signoff run`` printed. Every drawn
block is simulated from its extracted layout (capacitance only, its
parallel fingers merged into one instance each) in every configuration,
and the kit's standard cells of the
testbenches from their schematics. Figures of the model rows come from the
model, and all others from transistors.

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
(``make plots``, system bench at tt with nominal devices, the blocks
extracted alone). The pair has no offset there, so the search walks back to
mid-code; on the extracted macro at tt it ends at mid-code as well
(section 12.1).

.. image:: calibration.png

The search decides the following at each corner in the CI run named in
section 5. Calibration takes 45 cycles from reset release in every run,
nominal and mismatch samples alike, against at most 48. With nominal
devices the pair has no offset, so with the blocks extracted alone the
search ends at mid-code and the feedthrough is the circuit's own (-50.6 dBc
at ss_hot to -55.9 dBc at ff_cold). On the extracted macro it ends at
mid-code at tt, ss_cold and ff_cold, and one code above it at ss_hot, where
it leaves -39.1 dBc against -50.4 dBc before calibration, within the
stretch row (section 12.1). With the blocks extracted alone the mismatch
samples (three a corner, fixed seeds) start from
-28.7 to -30.8 dBc before calibration and end at -31.9 dBc or lower
after it, against at most -25 dBc (row lo_feedthrough) and -35 dBc
(stretch). ss_hot sample 1 misses the stretch row: its search ends at
code 37 with -31.9 dBc, against -29.8 dBc before calibration. Every change
to the extracted netlists changes the draws of every sample: the same
sample ended at mid-code with -31.7 dBc in the CI run of 4fd9f46, before
the fingers were merged, and the worst sample read -35.4 dBc in the CI
run of d1fbb8e, with bias and preamp from their schematics.
The last decisions are taken
on a fraction of an LSB, so the comparator's residual offset moves the
final code by one LSB from draw to draw. A scratch sense testbench that
compares the code where the sense output crosses zero with the code that
nulls the antenna found the sense path itself up to 1.2 LSB off (0.54 mV
at the sense output, ahead of the preamplifier's auto-zero) in 10 samples
at ss_hot and tt. Both are recorded in the note on the feedthrough stretch
draws.

The chain bench steps the code one and sixteen LSB either side of balance
and reads the comparator. It decides right at every corner, with the sense
output per LSB at 0.49 mV (ss_hot) to 0.65 mV (ff_cold) and 0.37 mV at the
crossing of ss, 1.62 V, -40 C with passives low (``make crossings`` on
2026-12-23). The sense phase reads 4.3 deg (ss_hot) to 18.9 deg (ff_cold).

The code that nulls an input offset moves with temperature, because the
trim is a unit current times a res_high_po gate resistor, and because the
gm that turns the capacitive feedthrough into an equivalent offset moves
too. The search therefore recalibrates on request and can restore a stored
code at reset.

A recalibration runs as follows. The host must hold both baseband inputs
idle at vcm while done is low, because the search senses the feedthrough
at the drains and any tone there is read as offset.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Clock edge after the recal edge
     - Action
   * - 1 and 2
     - recal passes the two synchronising flops, and the edge is detected
       while done is high (a request while searching or in reset is
       ignored)
   * - 3
     - done falls, sense_en and az rise, the code goes to mid-scale
   * - 3 to 8
     - wake: five cycles for vref, the sense filter, the preamplifier's
       plate reference and plates to settle from off (at most 91 ns at the
       slow corners, row start_up_wake)
   * - 8 to 50
     - six slots of seven cycles, as at power-up
   * - 51
     - done rises, sense_en falls

With load high at reset release the search takes code_in into d on the
first edge after the reset synchroniser, raises done and turns the sense
path off, with no search. A reset during a recalibration aborts it, and
the next release starts a power-up search or a restore.

The recal bench restores mid-code (32) through load against a 12 mV offset
in series with bbp, measures the feedthrough with the code held, requests a
recalibration and measures again, with nominal devices (CI run of commit
dab223a). The feedthrough is relative to the 4.5 GHz sideband.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Feedthrough with code 32 held (dBc)
     - -13.4
     - -13.6
     - -13.7
     - -12.9
   * - Code after recalibration
     - 50
     - 50
     - 50
     - 51
   * - Feedthrough after recalibration (dBc)
     - -48.4
     - -48.7
     - -43.3
     - -43.0
   * - Cycles from the request edge to done
     - 51
     - 51
     - 51
     - 51

The table is from the top level on its schematic with the blocks
extracted alone. The recal_feedthrough row holds there with 8.0 dB of
margin (ff_cold, where the search ends one code above the others). On the
extracted macro (``make macro`` on 2026-12-25) the recalibration ends at
code 50 at tt and ss_hot and 51 at ss_cold and ff_cold, with -52.2,
-43.0, -46.1 and -45.5 dBc, so the row holds there with 8.0 dB as well
(ss_cold). In the CI run of d1fbb8e,
with bias and preamp from their schematics, ss_cold ended on code 51 at
-45.6 dBc.

The drift run (``make drift``, 2026-12-23, recorded in ``doc/drift.md``,
made before the comparator, bias and preamp were drawn) calibrates at 27 C with each corner's process and supply against the same
12 mV offset, then restores that code at the corner's own temperature,
holds it and recalibrates. The power-up search finds code 50 at 27 C at
every corner. Held at the corner's temperature, code 50 leaves -48.4 dBc
(tt), -43.4 dBc (ss_cold), -48.0 dBc (ss_hot) and -51.1 dBc (ff_cold).
The recalibration keeps code 50 except at ss_hot, where it moves to 49 and
reads -41.3 dBc, 6.6 dB worse than the held code, within the -35 dBc row.
For this offset the held code serves over temperature, and a
recalibration is worth its 1 us of idle baseband only where the offset
itself has drifted.

.. image:: drift.png

7. Start-up
-----------

A supply ramp of 10 ns is followed by reset release 83 ns after the ramp
ends in the system bench. The start-up bench brings up the supply with the
code at 48 and times every bias node to its final value. A second run
holds sense_en and az low through the ramp and raises them 100 ns later,
and times the sense path's wake (vref, the sense output and its common
mode, the preamplifier's plate reference, plates and output common mode)
from the sense_en edge. Off, the filter and plate nodes float and leak
toward vss, so they start near 0 V, which is the slow case.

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
     - 28.5
     - 23.0
     - 32.5
     - 21.8
   * - vcm, 1 mV
     - 40.5
     - 54.5
     - 48.3
     - 29.8
   * - Sense reference vref, 1 mV
     - 53.3
     - 64.5
     - 72.5
     - 39.3
   * - Gate difference at code 48, a quarter LSB
     - 28.8
     - 44.5
     - 47.3
     - 26.3
   * - Sense output at code 48, 0.12 mV
     - 50.0
     - 55.8
     - 72.8
     - 34.8
   * - Preamplifier output common mode, 5 mV
     - 72.0
     - 64.9
     - 90.7
     - 58.1
   * - Sense path wake from sense_en rising, supply up (against 100 ns)
     - 67.4
     - 82.0
     - 91.6
     - 49.7

The nb buffer loop and the replica loop that sets vcm have at least 69.0 deg
and 75.0 deg of phase margin, both at ff_cold.

8. Supply current
-----------------

The supply current after calibration, LO source excluded, is 1.45 mA at tt
against at most 3 mA, of which the pair draws 1.16 mA. It reads 1.34 mA at
ss_cold, 1.55 mA at ss_hot and 1.47 mA at ff_cold, because the replica's
switch copy raises the pair's drive where the tail switch is weak. The
preamplifier and comparator draw no current after calibration, and the
sense path draws only the 5 uA of the divider that holds vref while off.

The devices see the following peak voltages after calibration, with the
tone running and the sense path off (system bench, 1020 to 1040 ns, CI run
of commit dab223a). The 1.8 V devices are specified for supplies up to
1.98 V, which is the figure they are held against.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Peak voltage (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Pair M1, M2, drain to source
     - 1.90
     - 1.73
     - 1.70
     - 2.12
   * - Tail switch M3, drain to source
     - 0.24
     - 0.22
     - 0.28
     - 0.22
   * - Sense switches, gate to drain or source
     - 1.33
     - 1.22
     - 1.21
     - 1.47

The pair exceeds 1.98 V at a 1.98 V supply, because its drains swing
about the supply: by 0.14 V at ff_cold, and with slow devices hot as well
(2.06 V at ss, 1.98 V, 125 C with passives high, on the extracted macro,
``make macro`` on 2026-12-25; section 14). While the sense path is off, both legs of
the vref divider are cut and a 360 kohm divider of the same ratio holds
vref near 0.5 V, so the sense switches stay within the supply; before,
vref rose to the supply with the drain swing on top (about 2.11 V against
a gate at 0 V). The divider's own switches see about the supply from gate to drain while
off, by reading of the netlist; no bench prints that figure.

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
     - -45.49
     - -44.87
     - -46.79
     - -42.22
   * - Conversion gain, model (dB)
     - -7.61
     - -7.06
     - -8.86
     - -4.51
   * - Conversion gain, transistors (dB)
     - -7.63
     - -7.01
     - -8.90
     - -4.56
   * - LO+3fbb, model (dBc)
     - -48.1
     - -46.6
     - -52.2
     - -43.4
   * - LO+3fbb, transistors (dBc)
     - -48.5
     - -47.2
     - -53.2
     - -42.9
   * - Feedthrough from the DAC residual, model (dBc)
     - -38.6
     - -38.4
     - -38.0
     - -38.4
   * - Worst residual after the search (mV)
     - 0.68
     - 0.71
     - 0.76
     - 0.65
   * - On-chip capacitance a drain (fF)
     - 108
     - 113
     - 112
     - 107
   * - Noise into the antenna, estimate (dBm/MHz)
     - -101.2
     - -101.6
     - -99.7
     - -101.1

The peak lies in the 1 MHz bin of the carrier at every corner, where the
bitstream's continuum is highest and the residual's line adds to it. The
margin at ff_cold is 1.2 dB. With 0.9 dB of margin, in the CI run of
d1fbb8e, a residual offset of about 2.1 mV after calibration (about
-29 dBc of feedthrough at ff_cold) would have used it up, so the PSD row
holds for the residuals that the mismatch samples of the system bench
leave with the blocks extracted alone (section 4). On the extracted macro
the fixed-seed samples at ff_cold leave -39.9 dBc or lower, and every
sample of ``make macro`` on 2026-12-25 -34.0 dBc or lower (section 12.1). At the crossing of ff, 1.98 V, -40 C with passives
high, the model reads -41.78 dBm/MHz with the transistors' gain at
-4.16 dB (recorded in the crossing runs).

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
     - LO term of the drain current in each LO period against that
       period's mean gate voltage, with the tail switching, so the pair's
       transfer through the open half of the LO is included; the ratio
       of the third to the first harmonic of its odd part at the gate
       amplitude gives LO+3fbb. The bit levels are compressed by the
       pair's transfer with the tail on.
     - ``switched.sp``, slow differential ramp with the tail switching;
       ``pair.sp``, slow ramp with the tail on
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
sequence is counted. The pair keeps conducting while the tail switch is
open, charging the tail node at a falling current, and that half of the LO
period carries much of the cubic term. With the transfer taken through the
switched tail, the model's LO+3fbb lies within 1.2 dB of the transistors'
at the four corners and the crossings (it read 3 to 11 dB low with the tail
held on).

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
     - 0 of 163 cases
     - offsets from -33.25 to +33.25 LSB in half-LSB steps, each a quarter
       LSB off a decision level, reset released at a different clock phase
       in each case; final code, done at the 45th edge, sense_en with done,
       az and strobe within each slot, code steps at slot edges only.
       Recal requests in reset, during the synchroniser, while searching
       and when done; restores of six codes through load; a reset in the
       middle of a recalibration; done low from the request, the wake,
       the slots and the 52-cycle limit
   * - Unknown outputs after reset
     - 0
     - Icarus, reset at power-up with cmp unknown, and again in the third
       slot of a search, with recal, load and code_in at 0, 1 and unknown
   * - Routing violations
     - 0
     - OpenROAD flow, 1687 um2 of standard cells (the flow's last area
       report) placed in a 60 by 60 um core, pins on the north and south
       edges
   * - Setup and hold slack, slow
     - 12.62 ns, 0.241 ns
     - ss_n40C_1v60 with maximum RC, 5% derate
   * - Setup and hold slack, fast
     - 15.11 ns, 0.103 ns
     - ff_n40C_1v95 with minimum RC, 5% derate

No Liberty of the cell library is characterised at 125 C or at 1.62 V, so
the slow corner takes the library at 1.60 V and -40 C, which is slower than
the one at 100 C for these cells, and the fast corner takes 1.95 V at -40 C.

12. Layout
----------

Every block is drawn by one klayout.db script (``make layout``) over shared
primitives, among them one res_high_po strip for every block, and is clean
in Magic DRC and the kit's KLayout deck, and matches its schematic in
netgen LVS. bias and preamp are drawn as a core cell, whose loop breaks are
pins for the loop testbenches, and a cell that closes them with short
straps. The pictures are made by ``python3 scripts/layout_png.py`` from the
built GDS.

The drawn blocks give the following figures in their own configurations
(``signoff run`` on ``signoff/mixer.toml``, ``dac.toml``, ``sense.toml``,
``comparator.toml``, ``bias.toml`` and ``preamp.toml`` in the CI run named
in section 5). Extracted wiring is the capacitance that the extraction
adds, over every net of the cell.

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
   * - bias
     - 7210
     - 471
     - the three L = 4 mirrors on one finger grid with the reference in
       the middle, the replica pair copy as one island of the mixer's
       pair with its dummies, the dac's own unit at its pitch for the
       gate-path copies, the ten gate-resistor copies in one array
   * - dac
     - 4551
     - 492
     - 95 single-finger units 0.42/12 in a common-centroid 5 by 19 array
       inside a ring of 52 dummies, gate resistors in res_high_po
   * - sense
     - 3577
     - not read
     - coupling and filter MIMs in cross-quad, the two switch stacks
       mirrored side by side, the 24-strip hold divider in a row below
       the MIMs
   * - preamp
     - 6205
     - 308
     - input pair of eight 4.5/0.5 fingers a side in ABBAABBA order with
       dummies, storage MIMs in quarters stacked ABBABAAB, loads
       interdigitated, the two halves mirrored about the axis
   * - comparator
     - 532
     - 93
     - input pair of eight 6/0.75 fingers in AABBBBAA order with a dummy
       at each end, the two latch halves mirrored about the axis

Each own row of those configurations is met at every corner (section 5).
Each configuration simulates every block that its bench instantiates from
that block's extraction, so the neighbours of the block it is named after
are drawn and extracted too, and each extraction has its parallel fingers
merged into one instance and its shorted dummies dropped
(``caeltone/reduce.py``), which leaves the figures within four digits and
runs about 2.7 times faster (note on extracted fingers and run time).
The bias start-up row, with the dac and the preamp drawn on nb, reads
54.9 ns at worst (ss_cold), and the preamp's phase margin while
auto-zeroing 110.3 deg at worst (ss_hot).

.. image:: layout_mixer.png

.. image:: layout_bias.png

.. image:: layout_dac.png

.. image:: layout_sense.png

.. image:: layout_preamp.png

.. image:: layout_comparator.png

12.1 Analog macro
~~~~~~~~~~~~~~~~~

The same script assembles the analog macro ``caeltone`` (221 by 224 um)
from the six drawn blocks, joined by straight wires. The mixer, the dac and
the sense lie on one axis, so the drain pair (outp, outn) from the mixer to
the sense and on to the output pins, and the gate pair (gp, gn) from the
dac to the mixer pair, are each drawn once and mirrored. Two 6 um metal4
trunks carry vdd and vss, and the mixer's tail current leaves over its
whole vss bar. The LEF (``build/lef/caeltone.lef``, written by the script)
gives every pin and covers the rest of li1 to met4 as obstruction.

The macro's pins face its edges as the following table gives.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Edge
     - Pins
     - Layer
   * - north
     - outp, outn, 56 um apart, for the bond pads
     - met4
   * - west
     - lo, bbp, bbn
     - met2 (lo), met4
   * - south
     - d5 to d0, sense_en, az, strobe, cmp, iref, vcm, vdd, vss
     - met2, met4 (vdd, vss)

The extraction of the macro adds 2096 fF of wiring, about 330 fF more than
the blocks alone. On the fast nets it gives the following loads, against
the mixer alone.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Net
     - Macro (fF)
     - Mixer alone (fF)
   * - outp, outn
     - 49.3, 49.0
     - 30.4, 30.4
   * - gp, gn
     - 100.2, 93.8
     - 81.4, 81.2
   * - lo
     - 36.3
     - 5.7

gp carries 6 fF more than gn through the dac's own slice wiring. Coupling
from lo reads 0.14 fF to outp, 0.08 fF to outn and 0.18 fF to gp.

The wires that reach the sense path are drawn alike for its two halves or
shielded, because the search nulls the sense path's output, and anything
the wiring adds to that output or to the decision on it moves the code.
lo crosses the sense on metal4 over a vss plate on metal3, with an open
stub across the east half that mirrors the run across the west half. The
sense outputs come down to the preamp by risers mirrored about its axis,
and sp steps onto its pin on metal4 over the preamp's phase lines. az
leaves the preamp below its outputs, a vdd plate lies between the strobe's
turn and the op run, and metal4 plates stand between the sense's edges and
the output runs. The note on wires beside the sense path gives the
couplings before and after, and the runs.

The conversion gain on the extracted macro, from ``make macro`` on
2026-12-25 (``doc/macro_runs.md``), is given below beside the blocks alone
(``signoff/caeltone.toml`` in the CI run named in section 5, and ``make
crossings`` on 2026-12-23 at the crossings, with bias and preamp from their
schematics then).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Macro (dB)
     - Blocks alone (dB)
   * - tt
     - -7.58
     - -7.63
   * - ss_cold
     - -7.01
     - -7.01
   * - ss_hot
     - -8.88
     - -8.90
   * - ff_cold
     - -4.52
     - -4.56
   * - ff, 1.62 V, 125 C, passives low
     - -8.83
     - -8.87
   * - ss, 1.62 V, -40 C, passives low
     - -7.40
     - -7.49
   * - ff, 1.98 V, -40 C, passives high
     - -4.25
     - -4.16
   * - tt, 1.8 V, 125 C
     - -9.11
     - -9.17

The system bench on the extracted macro (``make macro`` on 2026-12-25,
``doc/macro_runs.md``) gives the following with nominal devices. After the
window of its figures the bench holds the code at 32 and then at 40, and
the code that nulls the antenna's 4 GHz line follows from the two
phasors; the found code less it is held within one LSB on the macro (row
macro_calibration_null of ``crossings/macro.toml``). Feedthrough before
calibration is read at mid-code.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Corner
     - Code
     - Null
     - Before (dBc)
     - After (dBc)
     - Gain (dB)
   * - tt
     - 32
     - 32.10
     - -54.0
     - -53.3
     - -7.56
   * - ss_cold
     - 32
     - 32.06
     - -56.6
     - -55.4
     - -7.01
   * - ss_hot
     - 33
     - 32.09
     - -50.4
     - -39.1
     - -8.85
   * - ff_cold
     - 32
     - 32.09
     - -53.4
     - -57.9
     - -4.49
   * - ss, 1.98 V, 125 C, passives high
     - 33
     - 32.15
     - -50.2
     - -39.5
     - -8.83

At ss_hot and at ss, 1.98 V, 125 C the search ends 0.9 LSB above the null
and leaves more feedthrough than it found. Read at each strobe in scratch
copies of the bench that save the sense and preamp outputs, the sense
output there crosses zero about 0.4 LSB above the antenna's null during
the search, and at code 33 it reads +0.25 mV, which the chain still takes
for a code too low, within the 0.35 mV that the preamp_decisions row
allows; the blocks alone sit near the same edge (note on wires beside the
sense path). The same run's three fixed-seed samples at each of the four
corners end at -37.1 dBc or lower, and its nine at ss, 1.98 V, 125 C at
-34.0 dBc or lower, against the -25 dBc row; ``doc/macro_runs.md`` gives
each sample's code and its feedthrough before and after calibration. The
null is found from codes 32 and 40, so with mismatch a null below 32
reads only roughly, because the dac's steps across its major carry differ
from those above it. Calibration takes 45 cycles in every run.

.. image:: layout_caeltone.png

13. Integration
---------------

The search is a separate macro, routed by the OpenROAD flow (70 by 70 um on
sky130_fd_sc_hd). The flow bench writes its routed GDS and its LEF abstract
to ``build/search/``, beside the analog macro's ``build/gds/caeltone.gds``
and ``build/lef/caeltone.lef``. The search is placed south of the analog
macro, with its code, phase and cmp pins on its north edge and the host's
pins (clk, rst_n, recal, load, code_in, done) on its south edge. The
integrator joins the two as the following table gives.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Search
     - Analog macro
     - Care
   * - d[5:0]
     - d5 to d0
     - change only at slot edges, then hold the code
   * - sense_en, az
     - sense_en, az
     - change only at slot edges
   * - strobe
     - strobe
     - times each decision, kept clear of lo
   * - cmp
     - cmp
     - carries each decision back, kept clear of lo
   * - VDD, VSS
     - vdd, vss
     - one supply, with the analog vss trunk carrying the pair's 1.2 mA

The wires that matter lie inside the analog macro and are drawn there: the
4 GHz drain pair, the gate pair and lo. Outside it, outp and outn must reach
their bond pads by equal lengths, because the antenna sees their
difference, and lo must be driven from 50 ohm at the west edge. The
baseband driver must centre bbp and bbn on vcm.

14. Open items
--------------

Every binding row of the specification is met at every corner in the CI
run of commit dab223a. The table gives the items that stand open, and
the CI time, which that run closed; ``signoff/pending`` holds the gain
window, the PSD margin and the feedthrough stretch.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Item
     - State
   * - CI time
     - Met. The whole check took 1131 s on 8 cores in the CI run of
       commit dab223a, which ran alone on a clean clone, within the aim of
       30 minutes (3914 s in the CI run of 4fd9f46). Each drawn block is
       simulated with its parallel fingers merged, and the block
       configurations run beside the top-level one.
   * - Gain window
     - Conversion gain spans -8.90 dB (ss_hot) to -4.56 dB (ff_cold) over
       the corners and -9.17 to -4.16 dB over the crossings (-9.11 to
       -4.25 dB on the extracted macro), against a
       window of -8 to -5.3 dB. At equal current, process, supply,
       passives and the difference between benches take 2.6 to 2.8 dB of
       the 2.7 dB window, so the replica bias would need a process-sensing
       term. Eight attempts are recorded in the note on the gain window
       budget, and the bias is unchanged.
   * - Stretch gain
     - Conversion gain at ss_hot is -8.82 dB in the system bench against
       the -8 dB stretch row, which gates nothing.
   * - PSD margin
     - The PSD row holds with 1.2 dB at ff_cold (0.8 dB at the crossing of
       ff, 1.98 V, -40 C with passives high, from the crossing runs with
       bias and preamp on their schematics), short of the 2 dB aimed for.
   * - Feedthrough stretch
     - With the blocks extracted alone, missed in ss_hot sample 1
       (-31.9 dBc) and met in the other 11 samples of the CI run. On the
       extracted macro (``make macro`` on 2026-12-25) met with nominal
       devices at the four corners and in their 12 samples (-37.1 dBc or
       lower), and missed in one of nine samples at ss, 1.98 V, 125 C
       (-34.0 dBc), where calibration left more than it found
       (-42.8 dBc). The margin depends on the draws, which every
       change to the extracted netlists changes. The sense path puts up to about
       one LSB between its null and the antenna's (section 6). Chopping the
       sense inputs is not built.
   * - Feedthrough on the macro
     - With nominal devices the search on the extracted macro ends within
       one LSB of the antenna's null at the four corners and at ss, 1.98 V,
       125 C, but 0.9 LSB above it at ss_hot and there, where it leaves
       more feedthrough than it found (-39.1 dBc after calibration against
       -50.4 dBc before it at ss_hot, ``make macro`` on 2026-12-25). These
       runs are outside CI, whose top level is the schematic with the
       blocks extracted alone.
   * - Sense outputs in the macro
     - The sense outputs (sp, sn) run about 170 and 190 um to the preamp
       in the macro, on filtered nodes that no row judges apart from the
       calibration itself.
   * - Storage plates
     - The pair gates sit on the bottom plates of the preamp's storage
       MIMs, which the extraction loads with about 76 fF each against
       about 58 fF on the plates. Turning the MIMs over is not tried.
   * - Drain voltage
     - The pair's peak drain-source voltage is 1.90 V at tt and 2.12 V at
       ff_cold. It exceeds 1.98 V at a 1.98 V supply, hot as well as cold
       and with slow devices too (2.06 V at ss, 1.98 V, 125 C on the
       macro). No row judges it.
   * - Model noise
     - The noise is an estimate from .noise with the tail held on.
