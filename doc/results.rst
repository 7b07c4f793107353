.. Written by scripts/results_table.py from the values and tables of
.. the CI run of commit 0f23142 on 2026-12-23. Regenerate it, never edit it.

Configuration ``caeltone`` (the CI run of commit 0f23142 on 2026-12-23). A dash marks a corner where the row is not run,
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
     - -7.607
     - -
     - -
     - -
     - met on the schematic
   * - Whole circuit calibrates, then upconverts (``main``)
     - >= -12
     - dB
     - -7.607
     - -7.062
     - -8.87
     - -4.45
     - met on the schematic
   * - Conversion gain to the 4.5 GHz sideband (``conversion_gain``)
     - >= -12
     - dB
     - -7.665
     - -7.106
     - -8.962
     - -4.493
     - met on the schematic
   * - LO feedthrough after calibration, re 4.5 GHz sideband (``lo_feedthrough``)
     - <= -25
     - dBc
     - -46.52 (3 runs)
     - -44.26 (3 runs)
     - -41.7 (3 runs)
     - -47.7 (3 runs)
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
     - -48.31
     - -46.94
     - -52.99
     - -42.87
     - met on the schematic
   * - Supply current after calibration, LO source excluded (``supply_current``)
     - <= 3
     - mA
     - 1.442
     - -
     - -
     - -
     - met on the schematic
   * - Peak output PSD, 500 Mb/s pseudo-random bitstream (model) (``psd_peak``)
     - <= -41
     - dBm/MHz
     - -45.56
     - -45.03
     - -46.91
     - -42.16
     - met on the schematic
   * - Model against transistors, conversion gain at the same corner (``model_agreement``)
     - <= 1
     - dB
     - 0.001026
     - 0.07637
     - 0.009807
     - 0.03021
     - met on the schematic
   * - Preamplifier phase margin while auto-zeroing (``preamp_stability``)
     - >= 60
     - deg
     - 125.3
     - 109.7
     - 107.1
     - 114.2
     - met on the schematic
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
     - 134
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
     - 13.59
     - -
     - -
     - -
     - met
   * - Hold slack at the slow corner, 5% derate (``hold_slack_slow``)
     - >= 0
     - ns
     - 0.1627
     - -
     - -
     - -
     - met
   * - Setup slack at the fast corner, 5% derate (``setup_slack_fast``)
     - >= 0
     - ns
     - 15.37
     - -
     - -
     - -
     - met
   * - Hold slack at the fast corner, 5% derate (``hold_slack_fast``)
     - >= 0
     - ns
     - 0.1118
     - -
     - -
     - -
     - met
   * - LO feedthrough before calibration (printed beside the row lo_feedthrough) (``lo_feedthrough_precal``)
     - printed (stretch)
     - dBc
     - -27.8 (3 runs)
     - -27.89 (3 runs)
     - -28.02 (3 runs)
     - -27.08 (3 runs)
     - measured on the schematic (stretch)
   * - LO feedthrough after calibration (stretch) (``lo_feedthrough_stretch``)
     - <= -35 (stretch)
     - dBc
     - -46.52 (3 runs)
     - -44.26 (3 runs)
     - -41.7 (3 runs)
     - -47.7 (3 runs)
     - met on the schematic (stretch)
   * - Conversion gain (stretch) (``conversion_gain_stretch``)
     - >= -8 (stretch)
     - dB
     - -7.665
     - -7.106
     - -8.962
     - -4.493
     - missed on the schematic (stretch)
   * - Sense output per LSB about mid-code, positive for the wiring of the top level (``sense_per_lsb``)
     - >= 0.3
     - mV
     - 0.5399
     - 0.5632
     - 0.4942
     - 0.6702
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
     - 68.41
     - 61.85
     - 86.53
     - 55.1
     - met on the schematic
   * - nb within 1 mV of its final value, from the supply ramp's end (``start_up_nb``)
     - <= 80
     - ns
     - 27.02
     - 27.52
     - 25.77
     - 20.02
     - met on the schematic
   * - vcm within 1 mV of its final value, from the supply ramp's end (``start_up_vcm``)
     - <= 80
     - ns
     - 36.02
     - 46.77
     - 40.77
     - 26.52
     - met on the schematic
   * - Sense switch-side reference within 1 mV, from the supply ramp's end (``start_up_vref``)
     - <= 80
     - ns
     - 52.77
     - 65.27
     - 73.52
     - 38.27
     - met on the schematic
   * - Gate difference at code 48 within a quarter LSB, from the supply ramp's end (``start_up_gates``)
     - <= 80
     - ns
     - 26.52
     - 41.52
     - 45.02
     - 23.77
     - met on the schematic
   * - Sense output at code 48 within 0.12 mV, from the supply ramp's end (``start_up_sense``)
     - <= 80
     - ns
     - 44.77
     - 37.52
     - 67.27
     - 26.52
     - met on the schematic
   * - Phase margin of the nb buffer loop (``bias_nb_stability``)
     - >= 60
     - deg
     - 71.2
     - 72.55
     - 74.7
     - 67.65
     - met on the schematic
   * - Phase margin of the replica loop that sets vcm (``bias_vcm_stability``)
     - >= 60
     - deg
     - 73.64
     - 77.17
     - 75.33
     - 72.69
     - met on the schematic

Configuration ``mixer`` (the CI run of commit 0f23142 on 2026-12-23). A dash marks a corner where the row is not run,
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
     - -8.137
     - -7.517
     - -9.391
     - -4.998
     - met

Configuration ``dac`` (the CI run of commit 0f23142 on 2026-12-23). A dash marks a corner where the row is not run,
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
     - 19.93
     - 20.89
     - 20.39
     - met

Configuration ``sense`` (the CI run of commit 0f23142 on 2026-12-23). A dash marks a corner where the row is not run,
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
     - 1.869
     - 2.341
     - 2.602
     - 1.369
     - met
   * - Sense output settles to 1/64 of a 16-LSB code step within a slot's auto-zero (``sense_slot_settling``)
     - <= 5
     - cycles
     - 2.162
     - 2.717
     - 3.019
     - 1.579
     - met

Figures printed by the ``model`` bench of ``caeltone`` (the CI run of commit 0f23142 on 2026-12-23).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``model_gain_db``
     - -7.664
     - -7.182
     - -8.952
     - -4.463
   * - ``model_im3_dbc``
     - -55.58
     - -50.95
     - -55.99
     - -53.97
   * - ``model_ft_dbc``
     - -38.61
     - -38.54
     - -38.12
     - -38.22
   * - ``switching_lo``
     - 0.5619
     - 0.5594
     - 0.5433
     - 0.5916
   * - ``switching_mean``
     - 0.6108
     - 0.5958
     - 0.6025
     - 0.5916
   * - ``pair_gm_ms``
     - 14
     - 14.82
     - 12.02
     - 20.29
   * - ``gate_amplitude_mv``
     - 81.66
     - 83.61
     - 83.6
     - 77.54
   * - ``chip_cap_ff``
     - 106.4
     - 110.7
     - 109.8
     - 105.5
   * - ``lsb_mv``
     - 0.6685
     - 0.6425
     - 0.6736
     - 0.6579
   * - ``residual_mv``
     - 0.6843
     - 0.6958
     - 0.7488
     - 0.6613
   * - ``noise_dbm_mhz``
     - -101.3
     - -101.7
     - -99.75
     - -101.2
   * - ``psd_peak_dbm_mhz``
     - -45.56
     - -45.03
     - -46.91
     - -42.16
   * - ``psd_peak_ghz``
     - 4
     - 4
     - 4
     - 4
   * - ``transistor_gain_db``
     - -7.665
     - -7.106
     - -8.962
     - -4.493
   * - ``transistor_im3_dbc``
     - -48.31
     - -46.94
     - -52.99
     - -42.87
   * - ``gain_error_db``
     - 0.001026
     - 0.07637
     - 0.009807
     - 0.03021
