.. ---------------------------------------------------------------------------
.. design_review.rst      Design review findings and their cover
.. ---------------------------------------------------------------------------

Caeltone design review
======================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan and reported only faults that
they could show. A second review of the plan added two cases (S1 and S2). The
table below gives each failing case, its severity, the fix or the reason for
none, and the test or run that covers it. Rows that name a run at one corner
only are still open at the other corners in ``signoff/pending``.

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
     - Row psd_peak (model, not built yet) with lo_feedthrough beside it.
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
       to the common mode. Common-centroid sense MIMs and switches come with
       the layout.
     - Row lo_feedthrough_stretch and the mismatch samples.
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
