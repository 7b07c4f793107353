.. ---------------------------------------------------------------------------
.. architecture.rst      Caeltone plan changes after the first cut
.. ---------------------------------------------------------------------------

Caeltone architecture changes
=============================

1. Scope
--------

The first cut upconverts at every corner, but its calibration leaves the
feedthrough worse than before. The search cleared bits 5 and 4 whatever the
sense said, because the comparator did not resolve at the preamplifier's
output common mode and because nb, vref and the DAC units were still
charging through the first slots. This page records the changes made to the
blocks of the calibration chain and to the bias. Ports, the search, the
package and the signal path stay as they were, except where a row below says
otherwise.

2. Start-up
-----------

Every bias node must settle within 80 ns of the supply reaching its final
value, at every corner, to a quarter LSB as seen at the gates or at the sense
output. The system bench releases reset 83 ns after the supply ramp ends, and
calibration ends 45 cycles later.

.. list-table:: Start-up changes
   :header-rows: 1

   * - Node
     - First cut
     - Change
   * - nb
     - a 2.5 uA diode charges about 6 pF of DAC-unit and preamplifier-load
       gates, 99% after 958 ns at tt
     - the DAC units and the nb diode keep their current density, and nb is
       driven by an NMOS source follower from the drain of its reference
       device (a buffered mirror), biased near 60 uA and compensated at that
       drain, so nb slews in a few ns and settles with a time constant near
       10 ns
   * - vcm
     - 20 uA into the replica and 1.8 pF of decoupling
     - driven by the replica loop of section 3, whose output stage slews the
       decoupling within 30 ns
   * - vref
     - about 72 kohm into 1.3 pF, a time constant near 96 ns
     - the divider's Thevenin resistance drops to about 10 kohm (about 36 uA
       while sense_en is high, none after calibration), a time constant near
       21 ns with the filter path

A buffer that is stacked under the supply has little headroom at ss_cold,
and a follower gate charged from a 2.5 uA source slews for about 90 ns. So
the nb driver must start from above (its compensation returned to vdd, or a
charge path that the supply ramp itself drives), and its loop and the
replica's loop each get a broken-loop margin run and a start-up run at
every corner.

The nb line keeps its definition, the gate voltage of an nfet_01v8 at
1.25 uA/um and L = 4 um, so the preamplifier's load mirror is unchanged. A
bench prints the settling time of nb, vcm and vref from the supply ramp, and
the differential gate voltage and sense output with the DAC held at code 48.
vref is a common-mode node, so its tolerance is taken on the sense output
(a quarter LSB of sp - sn), and its time constant includes the filter's
charge path (about 21 ns at tt and 28 ns at ss_hot).

3. Replica bias and gain window
-------------------------------

The replica sets vcm so that the pair carries a fixed multiple of the replica
current. In the first cut the replica's drain sat at its gate voltage while
the pair's drains sit at the supply, so drain-induced barrier lowering made
the pair draw 1.28 mA at tt and 2.07 mA at ff_cold, against a design current
of 0.8 mA. Its single 2.5 um device also gave the pair current a mismatch
spread of about 25%.

.. list-table:: Replica changes
   :header-rows: 1

   * - Item
     - Change
   * - Drain voltage
     - the replica pair device and switch replica carry their current with
       the drain held near the supply. A one-stage OTA cannot do this (its
       inputs sit 0.2 V under the supply), and an OTA compensated by the vcm
       MIM alone cannot both slew vcm in 30 ns and keep 60 deg. The loop
       needs a folded-cascode or equivalent stage, a low drain resistance
       on the replica, or a start-up path that slews vcm before the loop
       takes over
   * - Scale
     - 1/4 of the pair side (25 um in 2.5 um fingers) and of the tail
       switch, so the replica's own mismatch moves the pair current by about
       2.6% at tt and 3.3% cold (one sigma, Avt 3.4 mV um)
   * - Current
     - the pair current at tt rises to about 1.3 mA, where the first cut
       gave -7.5 dB
   * - Temperature
     - the replica current is the bench reference plus a term that grows
       with temperature (the difference of two gate-source voltages across
       a res_high_po resistor), sized at the res-high and res-low corners,
       because the resistor's corner spread cuts the term at ss_hot and
       raises it at ff_cold
   * - Window
     - conversion gain at least -10 dB at ss_hot and at most -4 dB at
       ff_cold on the schematic, with margin kept for extraction

The supply current stays below 2.2 mA at tt (row limit 3 mA). The system bench
prints the pair current and the peak drain-source voltage of M1, M2 and M3 at
every corner and sample.

4. DAC span
-----------

The gate resistor falls to about 3.3 kohm at ff_cold. The unit current is
raised so that the smaller half-span is at least 14.5 mV there (an LSB of
about 0.47 mV at ff_cold and 0.56 mV at tt), which still covers more than
5 sigma of pair offset at every corner. A DC bench over codes 0, 32 and 63
prints the smaller half-span.

5. Sense chain
--------------

.. list-table:: Sense chain changes
   :header-rows: 1

   * - Block
     - Change
   * - Sense
     - faster vref (section 2). Filter and coupling otherwise unchanged.
       The sense bench steps the code only after start-up and prints the up
       and down steps apart.
   * - Preamplifier
     - a capacitor across each 300 kohm common-mode sense resistor puts a
       zero under the common-mode loop's crossover, so that loop reaches at
       least 60 deg. The differential and the common-mode loop are each
       broken during auto-zero by double injection (voltage and current),
       and the worse margin is the figure. The amplify cycle must still
       settle within 20 ns. The self-biased common-mode loop gets a
       start-up run.
   * - Comparator
     - the StrongARM takes an NMOS input pair, because the preamplifier's
       output common mode sits near 0.95 V at tt and 0.85 V at ss_cold,
       where a PMOS pair has too little source-gate voltage. It must
       resolve a one-LSB step at the sense output (about 0.35 mV, 10 mV at
       its input at the preamplifier's settled gain) of either sign within its
       strobe cycle at every corner. The preamplifier output settles to
       about 77% in its 20 ns amplify cycle at the first cut's current
       (a time constant near 14 ns with the comparator's input), so the
       chain is budgeted at a gain of 23, or the pair current is raised.

A chain bench holds the DAC one LSB and sixteen LSB either side of
balance, runs the sense, preamplifier and comparator through the search's
own az and strobe timing for one slot each, and prints the number of wrong
decisions. It runs at every corner as a row of the project's own.

6. As built
-----------

The blocks were then designed on the schematic. The following table gives
where the built circuit departs from the changes above, and why.

.. list-table:: Departures from the changed plan
   :header-rows: 1

   * - Item
     - Built
     - Reason
   * - nb driver
     - The bench reference flows into the drain of a W/L = 16/4 reference
       device whose gate is nb, and a native follower (nfet_03v3_nvt) drives
       nb from that drain. A diode holds the drain near its final level
       while the supply ramps. Compensation is a MIM on the drain.
     - An nfet_01v8 follower needs about 1.56 V at the drain at ss_cold.
       The native device keeps the drain within about 0.1 V of nb.
   * - Replica loop
     - A pfet_01v8_lvt common-gate stage at L = 1 holds the replica drain
       about 0.17 V under the supply and drives vcm. The replica current is
       set by a ratio of equal res_high_po units, so the resistor corner
       cancels.
     - pfet_01v8 has a threshold near 1 V at L of 0.5 um and more, which
       leaves no room under the supply.
   * - Replica scale and temperature
     - One 25 um pair device (1/4 of a pair side) at about 110 uA, so
       about 0.4 of the pair's current density. The switch copy under it is
       1/32 of the tail switch.
     - Every dV/R temperature term tried gave the same current at ss_hot
       and ff_cold within 4%, because the resistor corner cancels the
       temperature gain. The small switch copy drops more where the switch
       is weak (slow, hot, low supply) and raises the pair's gate drive
       there, and it does not follow the resistor corner.
   * - DAC
     - Every unit is a single-finger instance, 0.42/12. The LSB is about
       0.67 mV at tt and the smaller half-span 20.7 mV there, and 15.0 mV
       at ss, 1.62 V, -40 C with passives low (the crossing where the gate
       resistor is smallest).
     - The kit's corner models shift a device by its total width, so
       grouped fingers left a corner-dependent step at the major carry.
   * - Preamplifier
     - About 50 uA a side (four times the first cut), loads at L = 2 on nb,
       common-mode sense of 110 kohm a side and no capacitor across it,
       plate reference vr from a 5 kohm divider of its own, cut by
       sense_en.
     - The common-mode loop gain is about 1.1, because the tail works in
       triode, so it has over 150 deg of margin without a capacitor. The
       higher current settles the amplify cycle to 96 to 99%. Fed from sp
       and sn through 50 kohm, vr drew the plates' start-up charge through
       the sense filter and held vref off for 400 ns at ss_cold.
   * - Sense divider and switches
     - The switch-side divider has a 2.6 kohm Thevenin resistance (about
       140 uA while sense_en is high), and the LO and enable switches are
       2 um wide (from 1 um).
     - The filter and coupling nodes charge from vref at start-up, and
       these values bring vref and the sense output within 80 ns of the
       supply at every corner. The divider draws nothing after
       calibration.
   * - Comparator
     - The PMOS StrongARM stays.
     - With nb on its definition the preamplifier's outputs settle at
       0.26 V (ss_cold) to 0.67 V (ff_cold), below an NMOS pair's
       threshold. The first cut's 1.0 V came from nb still charging.
   * - Sense phase
     - The phase read at the switch side is -2.3 deg at ss_hot, -0.6 deg at
       ss_cold, 7.3 deg at tt and 14.7 deg at ff_cold.
     - It lies near 0 deg rather than the estimated 28 deg, just outside
       the 0 to 60 deg window at the slow corners. The sign keeps nearly 90
       deg of margin, so the coupling was not changed.
   * - Drain tuning
     - No tuning MIM. Each drain carries 105 to 111 fF on chip (devices,
       sense coupling and wiring, extracted), and the sense phase reads
       4.1 deg (ss_hot) to 19.2 deg (ff_cold) at the corners and 8.2 to
       14.7 deg at the crossings, inside the 0 to 60 deg window.
     - With the 5 by 5 um MIMs the drains carried 156 to 177 fF, and the
       model's PSD peak at ff_cold read -40.67 dBm/MHz against -41. The
       bitstream near DC reaches the gates undivided, so the PSD sits 1.4
       dB higher against the measured tone gain than the plan's estimate.

The rows from nb driver to sense phase were reviewed afterwards by one
fresh reviewer (findings F1 to F3 in the design review). The preamplifier's
plate reference and the sense divider and switches were changed after that
review, to mend F2, and have had no review of their own.
