.. ---------------------------------------------------------------------------
.. design_review.rst      Design review findings and their cover
.. ---------------------------------------------------------------------------

Caeltone design review
======================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan and reported only faults that
they could show. A second review of the plan added two cases (S1 and S2).
The first cut was then reviewed by reading its netlists and by running it
(C1 to C6), the repairs to the plan were reviewed by reading and hand
calculation (D1 to D5), and the changed plan (Caeltone architecture changes)
was reviewed by one reviewer who had no part in it and got only the
specification and the changed plan, by reading and hand calculation (E1 to
E9). The departures that design made from that plan (Caeltone architecture
changes, section 6, As built) were reviewed the same way by another reviewer
(F1 to F3), after the design. The removal of the drain tuning MIMs (G1),
which the model bench showed to be needed, was reviewed by one more
reviewer who had no part in it, by hand calculation on the locked package
model (G2 and G3). The built specification was then read and run on a
clean clone, and the plan for work beyond it was checked by one more
reviewer by reading and hand calculation (H1 to H7). After every block and
the macro were drawn, the system bench was run on the extracted macro at
the four corners, and the plan for work beyond it (Caeltone architecture
changes, section 10) was checked by one more reviewer by reading and hand
calculation (J0 to J4). The table below gives each failing case, its
severity, the fix or the reason for none, and the test or run that covers
it. Rows that name a run at one corner only are still open at the other
corners in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gating the sense switches with sense_en adds 50 to 160 ps of logic
       delay. The sense phase turns past 90 deg, the sensed sign flips and
       the search walks to a rail.
     - Serious
     - The sense switch gates sit on the lo node of the tail switch. sense_en
       acts only through static series switches and the switch-side divider.
     - Bench sense, row sense_per_lsb (sign and size per LSB about mid-code).
   * - R2
     - The DAC's mid-code drop lowers the gate common mode below the
       replica's, so the pair current and the gain fall at ss_hot.
     - Serious
     - The replica's gate hangs below vcm by five parallel copies of the gate
       resistor carrying the 20 uA reference, which equals the 32-unit drop.
     - Bench system prints pair_ma after calibration. Rows main and
       conversion_gain at ss_hot.
   * - R3
     - A -25 dBc carrier line lifts the ff_cold PSD peak to -41.6 dBm/MHz.
     - Moderate
     - Design target for feedthrough after calibration is -32 dBc at ff_cold.
     - Row psd_peak at every corner (model bench, whose line comes from
       its own calibrated residual), with lo_feedthrough beside it.
   * - R4
     - Gate pole and sense filter in cascade miss 1/64 at ss_hot.
     - Moderate
     - Gate pole 4 kohm with 1.3 pF (5.2 ns at tt). The sense filter charges
       through 4 kohm of bias and 4 kohm of filter into 0.5 pF at half duty
       (about 8 ns at tt).
     - Bench sense reads at the strobe time of a slot. Rows
       calibration_cycles and lo_feedthrough at ss_hot.
   * - R5
     - About 53 mV of 4 GHz common mode at the drains, against a sensed LSB
       of 0.35 mV.
     - Moderate
     - The sense path is symmetric and its LO window lies near quadrature
       to the common mode. In the drawn sense cell the coupling and filter
       MIMs are split in halves and placed in cross-quad, and the two
       switch stacks are mirror images side by side under one lo line
       contacted on the axis. The switches are not common-centroid, because
       splitting them would put 0.5 um fingers in another model bin.
     - Row lo_feedthrough_stretch and the mismatch samples, with the sense
       cell extracted.
   * - R6
     - Planted faults judged by lo_feedthrough rerun twelve system runs.
     - Moderate
     - System start-up is 100 ns and each FFT window 20 ns. Planted circuit
       faults are aimed at the short benches.
     - CI prints the run time of each bench at each corner.
   * - S1
     - The coupling MIM and a bias resistor to vcm high-pass the gate at
       30 MHz. A run of equal bits decays at the gates and the next edge
       overshoots to twice the swing.
     - Serious
     - The gate resistor runs from the baseband input to the gate, in
       parallel with the coupling MIM, so the gate has a DC path. The DAC
       current trims the gate through that resistor. vcm is brought out as
       the common mode that the baseband driver must use.
     - Bench gate_dc, row gate_dc_ratio (a held differential level reaches
       the gates).
   * - S2
     - The extracted rows are judged on schematics, because the plan has no
       configuration of kind analog.
     - Serious
     - A configuration of kind analog for the drawn core (mixer, dac, sense)
       comes with the layout and holds the transistor rows on the extracted
       netlist.
     - Not built yet. Listed in ``signoff/pending``.
   * - C1
     - The search ends at code 15 whatever the offset. At the first strobes
       the preamplifier outputs sit near 1.0 V, where the PMOS StrongARM
       pair barely conducts, and nb, the DAC units and vref are still
       charging through the first slots.
     - Serious
     - Bias nodes settle within 80 ns of the supply. The comparator works
       over the preamplifier's real output common mode.
     - Bench chain (row chain_decisions), bench startup, row lo_feedthrough
       at every corner and sample.
   * - C2
     - preamp_loop measured only the differential loop. The common-mode
       loop was never broken.
     - Serious
     - Both loops are broken in turn by double injection, and the worse
       margin is the figure.
     - Row preamp_stability at every corner.
   * - C3
     - The replica drain sat at its gate voltage while the pair's drains
       sit at the supply, so the pair drew 1.05 to 2.07 mA over the corners.
       One 2.5 um device carried the replica's mismatch.
     - Serious
     - Replica drain held near the supply, replica at a larger scale, and a
       current that holds gm over temperature.
     - Bench upconvert at every corner, pair current printed by the system
       bench at every corner and sample.
   * - C4
     - The drain peak is 1.94 V at tt, above the 1.8 V rating of nfet_01v8.
     - Moderate
     - The system bench prints the peak drain-source voltage of M1, M2 and
       M3 at every corner and sample, to be stated in the datasheet.
     - Bench system (vds_pair_peak_v, vds_tail_peak_v).
   * - C5
     - The sense bench stepped the code during start-up, so its figure
       included drift.
     - Moderate
     - The code steps only after start-up, and the up and down steps are
       printed apart.
     - Bench sense at every corner.
   * - C6
     - signoff run took 776 s and each system run 325 to 362 s.
     - Moderate
     - CI is kept within 30 minutes on 8 cores, and planted faults aim at
       short benches.
     - The CI log's run-time table.
   * - D1
     - Start-up had no time limit. vref and nb took over 100 ns and 1 us.
     - Serious
     - Every bias node settles within 80 ns of the supply.
     - Bench startup at every corner.
   * - D2
     - The DAC's smaller half-span is exactly 13.5 mV at ff_cold.
     - Serious
     - The unit is sized at the res-low corner for 14.5 mV.
     - Bench dac at every corner.
   * - D3
     - The settling row was ambiguous about its final value and tolerance.
     - Serious
     - The locked row now holds the code for 20 cycles and takes the final
       value over the last two. The slot's own 1/64 in five cycles is a row
       of the project's own.
     - Bench sense_settle (settle_cycles, slot_settle_cycles).
   * - D4
     - Nothing capped the gain at ff_cold, where the PSD row binds.
     - Serious
     - Gain window of -10 dB at ss_hot to -4 dB at ff_cold, with a bias
       that holds gm rather than current.
     - Bench upconvert at every corner, and row psd_peak (model bench).
   * - D5
     - The preamplifier's common-mode loop has about 38 deg at tt.
     - Serious
     - A capacitor across each common-mode sense resistor.
     - Row preamp_stability at every corner.
   * - E1
     - An nb follower whose gate is charged from the 2.5 uA reference
       slews about 1.55 V in about 90 ns, so nb settles at 130 to 150 ns.
     - Serious
     - The nb driver starts from above or has a charge path driven by the
       supply ramp.
     - Bench startup at every corner.
   * - E2
     - A follower stacked under the supply leaves the reference source
       about 20 mV at ss_cold.
     - Moderate
     - nb is driven without stacking the reference drain under the follower.
     - Bench startup and bench bias_loop at ss_cold.
   * - E3
     - A one-stage OTA cannot hold the replica drain 0.2 V under the supply.
     - Moderate
     - A stage whose input range reaches the supply, or a replica loop of
       another form.
     - Bench upconvert at ss_cold.
   * - E4
     - An OTA compensated by the vcm MIM alone cannot both slew vcm in 30 ns
       and keep 60 deg.
     - Serious
     - A start-up path slews vcm and the loop trims the rest, or a lower
       drain resistance on the replica.
     - Benches startup and bias_loop at every corner.
   * - E5
     - A 1/10 replica moves the pair current by 4.1% (tt) and 5.2% (cold),
       one sigma.
     - Moderate
     - A 1/4 replica, 2.6% and 3.3%.
     - Bench upconvert and the system bench's pair current over the
       mismatch samples.
   * - E6
     - A temperature term made with res_high_po moves the wrong way with the
       resistor corner at ss_hot and ff_cold.
     - Moderate
     - The term is sized at the resistor corners, or made without the
       resistor.
     - Bench upconvert at ss_hot and ff_cold.
   * - E7
     - The new bias loops had no stability or start-up runs.
     - Moderate
     - Broken-loop margin and start-up runs for each new loop.
     - Benches bias_loop and startup at every corner.
   * - E8
     - The vref time constant left out the filter's charge path, and vref
       is common mode.
     - Minor
     - vref's settling is judged on sp - sn.
     - Bench startup.
   * - E9
     - The preamplifier settles to about 77% in its amplify cycle.
     - Minor
     - The chain is budgeted at the settled gain, or the pair current is
       raised.
     - Benches decide and chain at every corner.
   * - F1
     - The DAC unit current moves with the transistor corner and the span
       with the resistor corner. The locked corners pair them so they
       cancel. At ss with passives low (1.62 V, -40 C or 125 C) the smaller
       half-span is about 12.6 mV against 13.5 mV.
     - Moderate
     - Mended. The unit is 0.42/12 (from 0.42/15), and the replica's drop
       units follow it. The smaller half-span reads 15.0 mV at ss, 1.62 V,
       -40 C with passives low and 20.7 mV at tt (``signoff sim
       crossings/crossings.toml dac --corner tt,ss_cold_plow --samples 0``).
     - Bench dac at the four corners (row dac_span, DAC extracted) and at
       the crossings (``make crossings``).
   * - F2
     - The start-up bench takes its final value over 230 to 250 ns. A run
       of the same cells to 400 ns at ss_cold read the sense output
       settling at 121 ns and vref at 343 ns, so start_up_sense passes at
       ss_cold only because the bench is short.
     - Moderate
     - Mended. The bench runs to 500 ns, where ss_cold read vref at 411 ns
       and the sense output at 143 ns. The preamplifier's plates drew their
       start-up charge from sp and sn through the sense filter. vr now has
       a 5 kohm divider of its own, and the sense divider about a quarter
       of its resistance with LO and enable switches twice as wide. Once
       every node settled within 75 ns, the supply run was cut to 180 ns
       to save CI time. Runs of 180 and 500 ns gave the same settling
       times to 0.01 ns at tt, ss_cold and ss_hot.
     - Bench startup at every corner, rows start_up_vref and
       start_up_sense.
   * - F3
     - Gain at ff, 1.62 V, 125 C with passives low is estimated at -9.1 to
       -9.8 dB against the -10 dB floor of the window, before extraction.
     - Moderate
     - None needed. The crossing reads above the floor (``make crossings``,
       recorded in the crossing runs).
     - Bench upconvert at the crossing ff_hot_low (``make crossings``).
   * - G1
     - The model bench reads a PSD peak of -40.67 dBm/MHz at ff_cold
       against -41 dBm/MHz. The bitstream near DC reaches the gates
       undivided, and the extracted drains carry 156 to 177 fF a side
       instead of 130 fF.
     - Serious
     - Mended. The drain tuning MIMs are removed, which leaves 105 to
       111 fF a side. The peak reads -42.16 dBm/MHz at ff_cold, and gain
       -8.96 dB at ss_hot.
     - Row psd_peak at every corner (model bench), rows conversion_gain,
       lo_plus_3fbb and sense_per_lsb at every corner.
   * - G2
     - Without the tuning MIMs the 4 GHz common mode at each drain rises
       by 15 to 19% while abs(Z_D) falls by 20 to 25%, so a 1% imbalance
       of the sense path leaves up to about 0.30 mV at ss, 1.62 V, -40 C
       with passives low, where one LSB gives about 0.40 mV.
     - Moderate
     - None. The imbalance is a mismatch figure, so it is judged by the
       mismatch samples of the system bench, whose feedthrough after
       calibration is a binding row.
     - Row lo_feedthrough over the mismatch samples at every corner, bench
       chain at every corner, bench sense at the crossings.
   * - G3
     - The PSD margin at ff_cold is 1.2 dB, and the model's carrier line
       carries only the DAC's rounding residual. A residual of about 2.1 mV
       (about -29 dBc at ff_cold) would take the peak to the row.
     - Minor
     - None. The mismatch samples of the system bench give the residual
       after calibration at ff_cold, and the datasheet states it beside
       the PSD.
     - Row lo_feedthrough at ff_cold over the mismatch samples, row
       psd_peak.
   * - H1
     - The replica holds the pair current (1.04 to 1.24 mA), not its gm,
       so the gain runs from -8.96 dB (ss_hot) to -4.49 dB (ff_cold) over
       the corners and -9.20 to -4.19 dB over the crossings. The stretch
       row fails at ss_hot and the PSD margin at ff_cold is 1.2 dB.
     - Moderate
     - Not mended. Eight changes to the replica were simulated at the eight
       corners and none fits the window, because the budget below does not
       close (note on the gain window budget). The bias is unchanged.
     - Row conversion_gain_stretch (printed, missed at ss_hot), row
       psd_peak at every corner, bench upconvert at the crossings
       (``make crossings``), open item gain-window.
   * - H2
     - A constant-gm loop against res_high_po cannot fit a 2.7 dB window,
       because one gate-resistor strip moves 3.0 dB between ss_hot and
       ff_cold.
     - Serious for the window
     - Confirmed, and no such loop was built. The budget was written before
       design. At equal current, process (1.75 dB) and supply (up to
       0.58 dB) at -40 C, passives (up to 0.41 dB) and the difference
       between benches (0.09 dB) take 2.6 to 2.8 dB, so the window needs a
       process-sensing term that the replica does not have.
     - Note on the gain window budget, bench upconvert at the crossings.
   * - H3
     - Scaling nb with temperature would move the DAC's LSB by 20 to 25%, so
       a code restored from 27 C would be 3.6 mV off at 125 C.
     - Moderate
     - Met by construction. nb is left as defined, since the bias is
       unchanged.
     - Row dac_span at every corner, bench recal with a restored code.
   * - H4
     - The calibration runs once, so a code found at 27 C is about one LSB
       off at 125 C and nothing can recalibrate.
     - Moderate
     - Mended. cal_search has recal, load and code_in. A recalibration
       raises sense_en, waits five cycles for the sense path to wake
       (91 ns at the slow corners), and searches from mid-code in 51
       cycles.
     - Bench recal at every corner (rows recal_feedthrough and
       recal_cycles), row start_up_wake, the logic bench's recal, restore
       and reset cases, ``make drift``.
   * - H5
     - A two-run drift bench would add about 4,240 core-seconds to CI.
     - Moderate
     - Mended. CI runs one recal transient a corner, the two-temperature
       drift is ``make drift`` with its results recorded, and the chain,
       sense and start-up benches were shortened without moving a judged
       figure (note on their run time).
     - The CI run of dab223a, which ran alone on a clean clone: the
       check took 1131 s on 8 cores.
   * - H6
     - M1 and M2 reach 2.13 V drain to source at ff_cold, and with the
       sense path off vref and the sense switch sides rose to vdd with the
       drain swing on top, about 2.11 V against a gate at 0 V.
     - Moderate
     - Mended for the sense switches. Both legs of the vref divider are cut
       by en, and a 360 kohm divider of the same ratio holds vref near
       0.5 V while off (5 uA at tt). The sense switches now see 1.33 V
       gate to drain at tt. The pair's drain-source peak is the output
       swing and is stated against 1.98 V in the datasheet, not mended.
     - System bench, figures sense_vgd_peak_v, vds_pair_peak_v and
       vds_tail_peak_v at every corner.
   * - H7
     - The CI time on record came from a run that shared its machine with
       crossing runs.
     - Minor
     - Mended. The CI run of dab223a ran alone on a clean clone, and its
       check took 1131 s, within 30 minutes, so the open item ci-time is
       closed.
     - The CI log of that run.
   * - J0
     - With nominal devices the search on the extracted macro ends at code
       33 at tt and ss_cold and at code 34 at ss_hot, where it turns
       -56.9 dBc before calibration into -32.4 dBc after it. In the three
       locked samples at ss_hot it ends at codes 36, 31 and 36 with -31.2,
       -36.6 and -31.5 dBc. CI signs the calibration off on the blocks
       extracted one by one and does not see it.
     - Serious
     - Mended in part: the wires reaching the sense path and chain are
       drawn alike or shielded, and the search ends within one LSB of the
       antenna's null. The macro is not in CI; chopping (J1 to J3) is not
       built.
     - ``make macro`` on 2026-12-25: row macro_calibration_null at the four
       corners and at ss, 1.98 V, 125 C, and macro_lo_feedthrough and
       macro_lo_feedthrough_high_supply in 21 fixed-seed samples
       (``doc/macro_runs.md``).
   * - J1
     - A chopper sized by its on-resistance (about 16 um for 160 ohm at
       ss_hot) hangs about 28 fF on each switch input against the 50 fF
       coupling MIM, so the 4 GHz transfer falls from 0.79 to 0.42,
       sense_per_lsb from 0.494 to about 0.26 mV and the sense phase to
       about -5 deg.
     - Serious
     - Not built yet. The chopped sense path is to size its chopper by
       the transfer and phase that it leaves (a coupling MIM near 100 fF
       with a chopper of 4 to 8 um), as Caeltone architecture changes,
       section 10.1, describes.
     - To come with the chopped sense path: the sense bench's per-LSB
       output and phase in each chopper state at every corner, and
       sense_per_lsb on the chopped difference.
   * - J2
     - Keeping the filter's time constant by shrinking the storage to
       0.25 pF a side leaves about 0.49 mV rms of kT/C referred to the
       sense output, one LSB against the chain budget of 0.3 mV, which no
       transient run shows.
     - Moderate
     - Not built yet. The chopped sense path is to keep about 1 pF of
       storage and win the time constant back in the filter's
       resistance, with kT/C of both samples and the filter's noise
       sampled twice in the chain budget, as an estimate from .noise.
     - To come with the chopped sense path: the design note's noise
       estimate, and the chain's decision and settling rows.
   * - J3
     - A sense-null row on one chopper state still reads the sense path's
       offset, two to four LSB at ss_hot on the macro, so it fails however
       well the chopper works and never tests it.
     - Moderate
     - Not built yet. The sense testbench of the chopped path is to read
       the output in the second state less the output in the first, each
       at its strobe time, and take sense_per_lsb and the null from that
       difference.
     - To come with the chopped sense path: the sense-null row at every
       corner.
   * - J4
     - The top-level runs alone were 14,560 core-seconds, at least 1,820 s
       on 8 cores before the faults, the model, the flow and the analog
       configurations, and runs on the extracted macro take about 15%
       longer.
     - Moderate
     - Mended for the top level as it is run today. Each drawn block's
       extraction has its parallel fingers merged and its shorted dummies
       dropped (a system run at tt 181 s against 480 s, figures equal to
       four digits), and the block configurations run beside the top
       level. The note on core-seconds gives every bench's figure at every
       corner and a target for each with the macro at the top level
       (9,427 core-seconds, about 1,260 s). The macro at the top level is
       not run in CI yet.
     - The CI run of dab223a, alone on a clean clone: the check took
       1131 s, and CI printed the run time of each bench at each corner
       and the core-seconds of all runs (8528, counted without the fault
       runs' enclosing commands). A second run in the working tree of
       e55802d took 1186 s.
