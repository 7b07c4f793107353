.. Written by scripts/results_table.py from the values and tables of
.. the CI run of commit d1fbb8e on 2026-12-23. Regenerate it, never edit it.

Configuration ``caeltone`` (the CI run of commit d1fbb8e on 2026-12-23). A dash marks a corner where the row is not run,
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
     - -7.577
     - -
     - -
     - -
     - met on the schematic
   * - Whole circuit calibrates, then upconverts (``main``)
     - >= -12
     - dB
     - -7.577
     - -7.07
     - -8.874
     - -4.396
     - met on the schematic
   * - Conversion gain to the 4.5 GHz sideband (``conversion_gain``)
     - >= -12
     - dB
     - -7.63
     - -7.088
     - -8.949
     - -4.449
     - met on the schematic
   * - LO feedthrough after calibration, re 4.5 GHz sideband (``lo_feedthrough``)
     - <= -25
     - dBc
     - -39.61 (3 runs)
     - -35.44 (3 runs)
     - -35.55 (3 runs)
     - -40.54 (3 runs)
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
     - -47.06
     - -53.14
     - -43
     - met on the schematic
   * - Supply current after calibration, LO source excluded (``supply_current``)
     - <= 3
     - mA
     - 1.446
     - -
     - -
     - -
     - met on the schematic
   * - Peak output PSD, 500 Mb/s pseudo-random bitstream (model) (``psd_peak``)
     - <= -41
     - dBm/MHz
     - -45.49
     - -44.96
     - -46.84
     - -42.09
     - met on the schematic
   * - Model against transistors, conversion gain at the same corner (``model_agreement``)
     - <= 1
     - dB
     - 0.02296
     - 0.04838
     - 0.04059
     - 0.04342
     - met on the schematic
   * - Preamplifier phase margin while auto-zeroing (``preamp_stability``)
     - >= 60
     - deg
     - 124.5
     - 109.7
     - 107.2
     - 113.7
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
     - 12.26
     - -
     - -
     - -
     - met
   * - Hold slack at the slow corner, 5% derate (``hold_slack_slow``)
     - >= 0
     - ns
     - 0.2264
     - -
     - -
     - -
     - met
   * - Setup slack at the fast corner, 5% derate (``setup_slack_fast``)
     - >= 0
     - ns
     - 15.05
     - -
     - -
     - -
     - met
   * - Hold slack at the fast corner, 5% derate (``hold_slack_fast``)
     - >= 0
     - ns
     - 0.1011
     - -
     - -
     - -
     - met
   * - LO feedthrough before calibration (printed beside the row lo_feedthrough) (``lo_feedthrough_precal``)
     - printed (stretch)
     - dBc
     - -27.92 (3 runs)
     - -27.97 (3 runs)
     - -28.13 (3 runs)
     - -27.18 (3 runs)
     - measured on the schematic (stretch)
   * - LO feedthrough after calibration (stretch) (``lo_feedthrough_stretch``)
     - <= -35 (stretch)
     - dBc
     - -39.61 (3 runs)
     - -35.44 (3 runs)
     - -35.55 (3 runs)
     - -40.54 (3 runs)
     - met on the schematic (stretch)
   * - Conversion gain (stretch) (``conversion_gain_stretch``)
     - >= -8 (stretch)
     - dB
     - -7.63
     - -7.088
     - -8.949
     - -4.449
     - missed on the schematic (stretch)
   * - Sense output per LSB about mid-code, positive for the wiring of the top level (``sense_per_lsb``)
     - >= 0.3
     - mV
     - 0.5374
     - 0.5626
     - 0.4861
     - 0.6715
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
     - 68.38
     - 61.81
     - 86.39
     - 55.1
     - met on the schematic
   * - nb within 1 mV of its final value, from the supply ramp's end (``start_up_nb``)
     - <= 80
     - ns
     - 27.02
     - 27.52
     - 25.77
     - 20.01
     - met on the schematic
   * - vcm within 1 mV of its final value, from the supply ramp's end (``start_up_vcm``)
     - <= 80
     - ns
     - 36.02
     - 46.77
     - 40.77
     - 26.51
     - met on the schematic
   * - Sense switch-side reference within 1 mV, from the supply ramp's end (``start_up_vref``)
     - <= 80
     - ns
     - 52.27
     - 63.27
     - 71.27
     - 38.26
     - met on the schematic
   * - Gate difference at code 48 within a quarter LSB, from the supply ramp's end (``start_up_gates``)
     - <= 80
     - ns
     - 26.52
     - 41.52
     - 45.02
     - 23.76
     - met on the schematic
   * - Sense output at code 48 within 0.12 mV, from the supply ramp's end (``start_up_sense``)
     - <= 80
     - ns
     - 44.52
     - 39.02
     - 67.02
     - 26.51
     - met on the schematic
   * - Sense path and preamp settled as at start-up, from sense_en rising with the supply up (``start_up_wake``)
     - <= 100
     - ns
     - 67.16
     - 90.78
     - 90.58
     - 51.69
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
   * - Feedthrough after a recalibration, 12 mV input offset, restored mid-code before it (``recal_feedthrough``)
     - <= -35
     - dBc
     - -48.42
     - -45.63
     - -47.37
     - -50.62
     - met on the schematic
   * - Recalibration time from the request edge to done (``recal_cycles``)
     - <= 52
     - cycles
     - 51
     - 51
     - 51
     - 51
     - met on the schematic

Configuration ``mixer`` (the CI run of commit d1fbb8e on 2026-12-23). A dash marks a corner where the row is not run,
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
     - -8.062
     - -7.467
     - -9.344
     - -4.913
     - met

Configuration ``dac`` (the CI run of commit d1fbb8e on 2026-12-23). A dash marks a corner where the row is not run,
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

Configuration ``sense`` (the CI run of commit d1fbb8e on 2026-12-23). A dash marks a corner where the row is not run,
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
     - 1.87
     - 2.34
     - 2.584
     - 1.372
     - met
   * - Sense output settles to 1/64 of a 16-LSB code step within a slot's auto-zero (``sense_slot_settling``)
     - <= 5
     - cycles
     - 2.163
     - 2.715
     - 2.997
     - 1.582
     - met

Configuration ``comparator`` (the CI run of commit d1fbb8e on 2026-12-23). A dash marks a corner where the row is not run,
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
   * - Wrong decisions of preamp and comparator at +/-0.35 and +/-5 mV, comparator extracted (``comparator_decisions``)
     - <= 0
     - decisions
     - 0
     - 0
     - 0
     - 0
     - met

Figures printed by the ``model`` bench of ``caeltone`` (the CI run of commit d1fbb8e on 2026-12-23).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``model_gain_db``
     - -7.607
     - -7.136
     - -8.908
     - -4.406
   * - ``transistor_gain_db``
     - -7.63
     - -7.088
     - -8.949
     - -4.449
   * - ``gain_error_db``
     - 0.02296
     - 0.04838
     - 0.04059
     - 0.04342
   * - ``model_im3_dbc``
     - -48.06
     - -46.49
     - -52.15
     - -43.6
   * - ``transistor_im3_dbc``
     - -48.47
     - -47.06
     - -53.14
     - -43
   * - ``im3_error_db``
     - 0.4158
     - 0.564
     - 0.9846
     - -0.6038
   * - ``model_ft_dbc``
     - -38.6
     - -38.52
     - -38.09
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
     - 0.5917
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
     - 108.1
     - 112.5
     - 111.7
     - 106.9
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
     - -101.2
     - -101.6
     - -99.7
     - -101.1
   * - ``psd_peak_dbm_mhz``
     - -45.49
     - -44.96
     - -46.84
     - -42.09
   * - ``psd_peak_ghz``
     - 4
     - 4
     - 4
     - 4
