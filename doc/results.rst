.. Written by scripts/results_table.py from the values and tables of
.. the CI run of commit dab223a on 2026-12-24. Regenerate it, never edit it.

Configuration ``caeltone`` (the CI run of commit dab223a on 2026-12-24). A dash marks a corner where the row is not run,
and a figure over several runs is the worst of the mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 34 10 8 10 10 10 10 18

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Status
   * - Whole circuit calibrates, then upconverts (typical) (``main_typical``)
     - >= -12
     - dB
     - -7.57
     - -
     - -
     - -
     - met on the schematic
   * - Whole circuit calibrates, then upconverts (``main``)
     - >= -12
     - dB
     - -7.57
     - -6.987
     - -8.818
     - -4.502
     - met on the schematic
   * - Conversion gain to the 4.5 GHz sideband (``conversion_gain``)
     - >= -12
     - dB
     - -7.631
     - -7.008
     - -8.903
     - -4.555
     - met on the schematic
   * - LO feedthrough after calibration, re 4.5 GHz sideband (``lo_feedthrough``)
     - <= -25
     - dBc
     - -47.53 (3 runs)
     - -38.25 (3 runs)
     - -31.94 (3 runs)
     - -51.4 (3 runs)
     - met on the schematic
   * - Calibration time from reset release (``calibration_cycles``)
     - <= 48
     - cycles
     - 45
     - 45
     - 45
     - 45
     - met on the schematic
   * - LO+3fbb product at 5.5 GHz, re 4.5 GHz sideband (``lo_plus_3fbb``)
     - <= -30
     - dBc
     - -48.47
     - -47.18
     - -53.21
     - -42.87
     - met on the schematic
   * - Supply current after calibration, LO source excluded (``supply_current``)
     - <= 3
     - mA
     - 1.447
     - -
     - -
     - -
     - met on the schematic
   * - Peak output PSD, 500 Mb/s pseudo-random bitstream (model) (``psd_peak``)
     - <= -41
     - dBm/MHz
     - -45.49
     - -44.87
     - -46.79
     - -42.22
     - met on the schematic
   * - Model against transistors, conversion gain at the same corner (``model_agreement``)
     - <= 1
     - dB
     - 0.02301
     - 0.049
     - 0.04033
     - 0.04484
     - met on the schematic
   * - Preamplifier phase margin while auto-zeroing (``preamp_stability``)
     - >= 60
     - deg
     - 124
     - 113.7
     - 110.3
     - 112.1
     - met
   * - Self-checking bench of the search around the model (``logic_bench``)
     - <= 0
     - cases
     - 0
     - -
     - -
     - -
     - met
   * - Cases run by the logic bench (``logic_cases``)
     - >= 64
     - cases
     - 163
     - -
     - -
     - -
     - met
   * - Unknown outputs after reset (Icarus) (``reset_unknowns``)
     - <= 0
     - outputs
     - 0
     - -
     - -
     - -
     - met
   * - Routing violations of the search (OpenROAD, sky130_fd_sc_hd) (``route_violations``)
     - <= 0
     - violations
     - 0
     - -
     - -
     - -
     - met
   * - Setup slack at the slow corner, 5% derate (``setup_slack_slow``)
     - >= 0
     - ns
     - 12.62
     - -
     - -
     - -
     - met
   * - Hold slack at the slow corner, 5% derate (``hold_slack_slow``)
     - >= 0
     - ns
     - 0.2414
     - -
     - -
     - -
     - met
   * - Setup slack at the fast corner, 5% derate (``setup_slack_fast``)
     - >= 0
     - ns
     - 15.11
     - -
     - -
     - -
     - met
   * - Hold slack at the fast corner, 5% derate (``hold_slack_fast``)
     - >= 0
     - ns
     - 0.1031
     - -
     - -
     - -
     - met
   * - LO feedthrough before calibration (printed beside the row lo_feedthrough) (``lo_feedthrough_precal``)
     - printed (stretch)
     - dBc
     - -29.19 (3 runs)
     - -28.95 (3 runs)
     - -29.04 (3 runs)
     - -28.67 (3 runs)
     - measured on the schematic (stretch)
   * - LO feedthrough after calibration (stretch) (``lo_feedthrough_stretch``)
     - <= -35 (stretch)
     - dBc
     - -47.53 (3 runs)
     - -38.25 (3 runs)
     - -31.94 (3 runs)
     - -51.4 (3 runs)
     - missed on the schematic (stretch)
   * - Conversion gain (stretch) (``conversion_gain_stretch``)
     - >= -8 (stretch)
     - dB
     - -7.631
     - -7.008
     - -8.903
     - -4.555
     - missed on the schematic (stretch)
   * - Sense output per LSB about mid-code, positive for the wiring of the top level (``sense_per_lsb``)
     - >= 0.3
     - mV
     - 0.5372
     - 0.5759
     - 0.4944
     - 0.6542
     - met on the schematic
   * - Held differential baseband level reaching the pair gates (``gate_dc_ratio``)
     - >= 0.95
     - -
     - 0.9997
     - 0.9997
     - 0.9998
     - 0.9998
     - met on the schematic
   * - Wrong decisions of the calibration chain at +/-1 and +/-16 LSB about balance (``chain_decisions``)
     - <= 0
     - decisions
     - 0
     - 0
     - 0
     - 0
     - met on the schematic
   * - Wrong decisions of preamp and comparator at +/-0.35 and +/-5 mV (``preamp_decisions``)
     - <= 0
     - decisions
     - 0
     - 0
     - 0
     - 0
     - met on the schematic
   * - Preamp output common mode within 5 mV, from the supply ramp's end (``preamp_start_up``)
     - <= 100
     - ns
     - 72.03
     - 64.87
     - 90.75
     - 58.13
     - met on the schematic
   * - nb within 1 mV of its final value, from the supply ramp's end (``start_up_nb``)
     - <= 80
     - ns
     - 28.52
     - 23.01
     - 32.52
     - 21.76
     - met on the schematic
   * - vcm within 1 mV of its final value, from the supply ramp's end (``start_up_vcm``)
     - <= 80
     - ns
     - 40.52
     - 54.51
     - 48.27
     - 29.76
     - met on the schematic
   * - Sense switch-side reference within 1 mV, from the supply ramp's end (``start_up_vref``)
     - <= 80
     - ns
     - 53.27
     - 64.51
     - 72.52
     - 39.26
     - met on the schematic
   * - Gate difference at code 48 within a quarter LSB, from the supply ramp's end (``start_up_gates``)
     - <= 80
     - ns
     - 28.77
     - 44.51
     - 47.27
     - 26.26
     - met on the schematic
   * - Sense output at code 48 within 0.12 mV, from the supply ramp's end (``start_up_sense``)
     - <= 80
     - ns
     - 50.02
     - 55.76
     - 72.77
     - 34.76
     - met on the schematic
   * - Sense path and preamp settled as at start-up, from sense_en rising with the supply up (``start_up_wake``)
     - <= 100
     - ns
     - 67.4
     - 82
     - 91.56
     - 49.68
     - met on the schematic
   * - Phase margin of the nb buffer loop (``bias_nb_stability``)
     - >= 60
     - deg
     - 72.22
     - 73.44
     - 75.4
     - 69
     - met on the schematic
   * - Phase margin of the replica loop that sets vcm (``bias_vcm_stability``)
     - >= 60
     - deg
     - 75.76
     - 79.3
     - 77.19
     - 75.04
     - met on the schematic
   * - Feedthrough after a recalibration, 12 mV input offset, restored mid-code before it (``recal_feedthrough``)
     - <= -35
     - dBc
     - -48.38
     - -48.71
     - -43.33
     - -43
     - met on the schematic
   * - Recalibration time from the request edge to done (``recal_cycles``)
     - <= 52
     - cycles
     - 51
     - 51
     - 51
     - 51
     - met on the schematic

Configuration ``mixer`` (the CI run of commit dab223a on 2026-12-24). A dash marks a corner where the row is not run,
and a figure over several runs is the worst of the mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 34 10 8 10 10 10 10 18

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Status
   * - Conversion gain to the 4.5 GHz sideband, mixer extracted (``conversion_gain``)
     - >= -12
     - dB
     - -7.631
     - -7.008
     - -8.903
     - -4.555
     - met

Configuration ``dac`` (the CI run of commit dab223a on 2026-12-24). A dash marks a corner where the row is not run,
and a figure over several runs is the worst of the mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 34 10 8 10 10 10 10 18

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Status
   * - Smaller half-span of the gate offset trim, DAC extracted (``dac_span``)
     - >= 13.5
     - mV
     - 20.72
     - 20.27
     - 21.17
     - 20.05
     - met

Configuration ``sense`` (the CI run of commit dab223a on 2026-12-24). A dash marks a corner where the row is not run,
and a figure over several runs is the worst of the mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 34 10 8 10 10 10 10 18

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Status
   * - Sense output settles to 1/32 of a 16-LSB code step, sense mixer extracted (``sense_settling``)
     - <= 8
     - cycles
     - 2.154
     - 2.457
     - 2.745
     - 1.71
     - met
   * - Sense output settles to 1/64 of a 16-LSB code step within a slot's auto-zero (``sense_slot_settling``)
     - <= 5
     - cycles
     - 2.462
     - 2.836
     - 3.168
     - 1.933
     - met

Configuration ``comparator`` (the CI run of commit dab223a on 2026-12-24). A dash marks a corner where the row is not run,
and a figure over several runs is the worst of the mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 34 10 8 10 10 10 10 18

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Status
   * - Wrong decisions of preamp and comparator at +/-0.35 and +/-5 mV, comparator and preamp extracted (``comparator_decisions``)
     - <= 0
     - decisions
     - 0
     - 0
     - 0
     - 0
     - met

Configuration ``bias`` (the CI run of commit dab223a on 2026-12-24). A dash marks a corner where the row is not run,
and a figure over several runs is the worst of the mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 34 10 8 10 10 10 10 18

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Status
   * - nb and vcm within 1 mV of final value from the supply ramp's end, bias extracted (``bias_start_up``)
     - <= 80
     - ns
     - 41.52
     - 54.92
     - 48.12
     - 30.22
     - met

Configuration ``preamp`` (the CI run of commit dab223a on 2026-12-24). A dash marks a corner where the row is not run,
and a figure over several runs is the worst of the mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 34 10 8 10 10 10 10 18

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Status
   * - Preamp phase margin while auto-zeroing, preamp extracted (``preamp_loop_margin``)
     - >= 60
     - deg
     - 124
     - 113.7
     - 110.3
     - 112.1
     - met

Configuration ``macro`` (the CI run of commit dab223a on 2026-12-24). A dash marks a corner where the row is not run,
and a figure over several runs is the worst of the mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 34 10 8 10 10 10 10 18

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Status
   * - Conversion gain to the 4.5 GHz sideband on the extracted macro, wiring between blocks included (``macro_conversion_gain``)
     - >= -12
     - dB
     - -7.585
     - -7.003
     - -8.88
     - -4.515
     - met

Figures printed by the ``model`` bench of ``caeltone`` (the CI run of commit dab223a on 2026-12-24).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``model_gain_db``
     - -7.607
     - -7.057
     - -8.862
     - -4.51
   * - ``transistor_gain_db``
     - -7.631
     - -7.008
     - -8.903
     - -4.555
   * - ``gain_error_db``
     - 0.02301
     - 0.049
     - 0.04033
     - 0.04484
   * - ``model_im3_dbc``
     - -48.05
     - -46.62
     - -52.22
     - -43.44
   * - ``transistor_im3_dbc``
     - -48.47
     - -47.18
     - -53.21
     - -42.87
   * - ``im3_error_db``
     - 0.4165
     - 0.5571
     - 0.9887
     - -0.5734
   * - ``model_ft_dbc``
     - -38.6
     - -38.39
     - -38
     - -38.39
   * - ``switching_lo``
     - 0.5619
     - 0.5593
     - 0.5434
     - 0.5921
   * - ``switching_mean``
     - 0.6108
     - 0.5941
     - 0.6016
     - 0.5939
   * - ``pair_gm_ms``
     - 14
     - 14.98
     - 12.09
     - 19.96
   * - ``gate_amplitude_mv``
     - 81.66
     - 83.61
     - 83.6
     - 77.53
   * - ``chip_cap_ff``
     - 108.1
     - 112.6
     - 111.7
     - 106.7
   * - ``lsb_mv``
     - 0.6685
     - 0.6535
     - 0.6825
     - 0.6468
   * - ``residual_mv``
     - 0.684
     - 0.705
     - 0.7568
     - 0.6505
   * - ``noise_dbm_mhz``
     - -101.2
     - -101.6
     - -99.68
     - -101.2
   * - ``psd_peak_dbm_mhz``
     - -45.49
     - -44.87
     - -46.79
     - -42.22
   * - ``psd_peak_ghz``
     - 4
     - 4
     - 4
     - 4
