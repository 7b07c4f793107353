# Crossing runs

Written by make crossings on 2026-12-23. Each block's shortest bench
was run with nominal devices, mixer, dac and sense extracted from their
layouts and the other blocks on the schematic, by
signoff sim crossings/crossings.toml BENCH --corner ff_hot_low,ss_cold_plow,ff_cold_phigh,tt_hot --samples 0.

## upconvert

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain to the 4.5 GHz sideband | at least -12 | -9.1693 | dB | tt_hot | -9.1693 | -4.1592 | met on the schematic |
| LO+3fbb product at 5.5 GHz, re 4.5 GHz sideband | at most -30 | -42.721 | dBc | ff_cold_phigh | -52.47 | -42.721 | met on the schematic |
| Conversion gain (stretch) | at least -8 | -9.1693 | dB | tt_hot | -9.1693 | -4.1592 | missed on the schematic (stretch) |

Figures printed at each corner:

```
upconvert ff_hot_low: idd_avg=-0.0012532, idd_ma=1.2532, gain_db=-8.8667, 
im3_dbc=-52.47
upconvert ss_cold_plow: idd_avg=-0.001012, idd_ma=1.0119, gain_db=-7.4867, 
im3_dbc=-46.965
upconvert ff_cold_phigh: idd_avg=-0.0012197, idd_ma=1.2197, gain_db=-4.1592, 
im3_dbc=-42.721
upconvert tt_hot: idd_avg=-0.0012643, idd_ma=1.2643, gain_db=-9.1693, 
im3_dbc=-52.128
```

## startup

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| nb within 1 mV of its final value, from the supply ramp's end | at most 80 | 31.516 | ns | ff_hot_low | 21.519 | 31.516 | met on the schematic |
| vcm within 1 mV of its final value, from the supply ramp's end | at most 80 | 45.011 | ns | tt_hot | 32.269 | 45.011 | met on the schematic |
| Sense switch-side reference within 1 mV, from the supply ramp's end | at most 80 | 62.019 | ns | ff_cold_phigh | 39.269 | 62.019 | met on the schematic |
| Gate difference at code 48 within a quarter LSB, from the supply ramp's end | at most 80 | 39.266 | ns | ff_hot_low | 24.519 | 39.266 | met on the schematic |
| Sense output at code 48 within 0.12 mV, from the supply ramp's end | at most 80 | 52.511 | ns | tt_hot | 27.519 | 52.511 | met on the schematic |
| Sense path and preamp settled as at start-up, from sense_en rising with the supply up | at most 100 | 90.42 | ns | tt_hot | 59.525 | 90.42 | met on the schematic |

Figures printed at each corner:

```
startup ff_hot_low: strobe_samples=81, nb_settle_ns=31.516, 
vcm_settle_ns=44.016, vref_settle_ns=45.766, iref_settle_ns=30.266, 
gate_settle_ns=39.266, sense_settle_ns=37.266, gate_final_mv=-10.989, 
wake_edge_ns=110.35, wake_vref_ns=43.65, wake_sense_ns=40.9, 
wake_common_ns=56.4, wake_vr_ns=58.15, wake_plates_ns=61.4, 
wake_output_ns=5.4, wake_ns=61.4
startup ss_cold_plow: strobe_samples=81, nb_settle_ns=24.769, 
vcm_settle_ns=32.269, vref_settle_ns=39.269, iref_settle_ns=23.269, 
gate_settle_ns=24.519, sense_settle_ns=30.019, gate_final_mv=-7.6818, 
wake_edge_ns=110.47, wake_vref_ns=39.775, wake_sense_ns=39.775, 
wake_common_ns=52.775, wake_vr_ns=56.025, wake_plates_ns=59.525, 
wake_output_ns=14.275, wake_ns=59.525
startup ff_cold_phigh: strobe_samples=81, nb_settle_ns=21.519, 
vcm_settle_ns=36.019, vref_settle_ns=62.019, iref_settle_ns=21.019, 
gate_settle_ns=30.269, sense_settle_ns=27.519, gate_final_mv=-13.488, 
wake_edge_ns=110.31, wake_vref_ns=63.944, wake_sense_ns=55.694, 
wake_common_ns=78.944, wake_vr_ns=78.694, wake_plates_ns=80.194, 
wake_output_ns=6.1941, wake_ns=80.194
startup tt_hot: strobe_samples=81, nb_settle_ns=30.512, vcm_settle_ns=45.011, 
vref_settle_ns=56.511, iref_settle_ns=30.512, gate_settle_ns=29.512, 
sense_settle_ns=52.511, gate_final_mv=-11.118, wake_edge_ns=110.33, 
wake_vref_ns=56.42, wake_sense_ns=48.17, wake_common_ns=71.42, 
wake_vr_ns=87.17, wake_plates_ns=90.42, wake_output_ns=3.17, wake_ns=90.42
```

## bias_loop

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the nb buffer loop | at least 60 | 68.277 | deg | ss_cold_plow | 68.277 | 72.635 | met on the schematic |
| Phase margin of the replica loop that sets vcm | at least 60 | 71.954 | deg | ff_hot_low | 71.954 | 75.891 | met on the schematic |

Figures printed at each corner:

```
bias_loop ff_hot_low: nb_v=0.70386, vcm_v=0.69235, 
bias_op_error_v=5.2291e-13, gain_nb=36.79, gain_cm=39.602, 
ugf_nb_hz=1.7863e+07, ugf_cm_hz=3.7372e+07, phase_ugf_nb=-109.24, 
phase_ugf_cm=-108.05, loop_gain_nb=36.79, loop_gain_vcm=39.602, 
ugf_nb_mhz=17.863, ugf_vcm_mhz=37.372, pm_nb_deg=70.764, pm_vcm_deg=71.954
bias_loop ss_cold_plow: nb_v=0.7881, vcm_v=0.83141, 
bias_op_error_v=1.7408e-13, gain_nb=66.404, gain_cm=47.901, 
ugf_nb_hz=2.6585e+07, ugf_cm_hz=5.9481e+07, phase_ugf_nb=-111.72, 
phase_ugf_cm=-104.11, loop_gain_nb=66.404, loop_gain_vcm=47.901, 
ugf_nb_mhz=26.585, ugf_vcm_mhz=59.481, pm_nb_deg=68.277, pm_vcm_deg=75.891
bias_loop ff_cold_phigh: nb_v=0.75444, vcm_v=0.72014, 
bias_op_error_v=8.7597e-14, gain_nb=69.955, gain_cm=94.282, 
ugf_nb_hz=2.3581e+07, ugf_cm_hz=7.2464e+07, phase_ugf_nb=-107.93, 
phase_ugf_cm=-105.62, loop_gain_nb=69.955, loop_gain_vcm=94.282, 
ugf_nb_mhz=23.581, ugf_vcm_mhz=72.464, pm_nb_deg=72.067, pm_vcm_deg=74.383
bias_loop tt_hot: nb_v=0.72133, vcm_v=0.74491, bias_op_error_v=6.597e-13, 
gain_nb=41.644, gain_cm=47.53, ugf_nb_hz=1.6136e+07, ugf_cm_hz=3.7119e+07, 
phase_ugf_nb=-107.36, phase_ugf_cm=-106.97, loop_gain_nb=41.644, 
loop_gain_vcm=47.53, ugf_nb_mhz=16.136, ugf_vcm_mhz=37.119, pm_nb_deg=72.635, 
pm_vcm_deg=73.033
```

## dac

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smaller half-span of the gate offset trim | at least 13.5 | 15.023 | mV | ss_cold_plow | 15.023 | 27.049 | met on the schematic |

Figures printed at each corner:

```
dac ff_hot_low: d32=-1.8784e-07, d0=0.022092, d63=-0.021396, d31=0.00067986, 
half_low_mv=22.092, half_high_mv=21.396, span_mv=21.396, lsb_mv=-0.69029, 
msb_dnl_lsb=-0.014826
dac ss_cold_plow: d32=-1.5476e-08, d0=0.015494, d63=-0.015023, 
d31=0.00046818, half_low_mv=15.494, half_high_mv=15.023, span_mv=15.023, 
lsb_mv=-0.48439, msb_dnl_lsb=-0.03343
dac ff_cold_phigh: d32=-1.8508e-08, d0=0.027942, d63=-0.027049, 
d31=0.00086808, half_low_mv=27.942, half_high_mv=27.049, span_mv=27.049, 
lsb_mv=-0.87287, msb_dnl_lsb=-0.0054699
dac tt_hot: d32=-2.1854e-07, d0=0.022295, d63=-0.02159, d31=0.0006885, 
half_low_mv=22.295, half_high_mv=21.59, span_mv=21.59, lsb_mv=-0.69659, 
msb_dnl_lsb=-0.011308
```

## sense

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sense output per LSB about mid-code, positive for the wiring of the top level | at least 0.3 | 0.37158 | mV | ss_cold_plow | 0.37158 | 0.94525 | met on the schematic |

Figures printed at each corner:

```
sense ff_hot_low: tsupply=9.99e-09, ts1=1.402e-07, ts2=2.6123e-07, 
ts3=3.8223e-07, v32=-8.0574e-05, v33=0.0003345, v32b=-8.0587e-05, 
v31=-0.0006003, sense_lsb_mv=0.4674, sense_up_mv=0.41507, 
sense_down_mv=0.41508, sense_carry_mv=0.51971, sense_mid_mv=-0.080587, 
xc33=4.4079e-05, xs33=0.00039585, xc31=0.00021871, xs31=-0.00044548, 
dc33=-9.8036e-05, ds33=0.00052548, dc31=0.00034704, ds31=-0.00055335, 
alc=-0.21018, als=0.4566, sense_phase_deg=12.991, drain_phase_deg=2.2988, 
drain_lsb_mv=1.167
sense ss_cold_plow: tsupply=9.99e-09, ts1=1.4025e-07, ts2=2.6132e-07, 
ts3=3.8232e-07, v32=-6.4602e-05, v33=0.00031352, v32b=-6.4645e-05, 
v31=-0.00042964, sense_lsb_mv=0.37158, sense_up_mv=0.37812, 
sense_down_mv=0.37816, sense_carry_mv=0.365, sense_mid_mv=-0.064645, 
xc33=8.6403e-07, xs33=0.00032874, xc31=0.00015854, xs31=-0.00029373, 
dc33=-0.00013475, ds33=0.0004327, dc31=0.00024521, ds31=-0.00035392, 
alc=-0.20696, als=0.45847, sense_phase_deg=10.081, drain_phase_deg=-1.4865, 
drain_lsb_mv=0.87358
sense ff_cold_phigh: tsupply=9.99e-09, ts1=1.4017e-07, ts2=2.6121e-07, 
ts3=3.8221e-07, v32=-6.1692e-05, v33=0.00082798, v32b=-6.1685e-05, 
v31=-0.0010625, sense_lsb_mv=0.94525, sense_up_mv=0.88967, 
sense_down_mv=0.88966, sense_carry_mv=1.0008, sense_mid_mv=-0.061685, 
xc33=-0.00012297, xs33=0.00086478, xc31=0.00023047, xs31=-0.0011089, 
dc33=-0.00033095, ds33=0.0010628, dc31=0.00042694, ds31=-0.0013848, 
alc=-0.25808, als=0.55804, sense_phase_deg=14.667, drain_phase_deg=7.6144, 
drain_lsb_mv=2.5623
sense tt_hot: tsupply=9.99e-09, ts1=1.402e-07, ts2=2.6123e-07, 
ts3=3.8223e-07, v32=-7.0034e-05, v33=0.00035005, v32b=-7.0228e-05, 
v31=-0.00061113, sense_lsb_mv=0.48059, sense_up_mv=0.42009, 
sense_down_mv=0.42028, sense_carry_mv=0.5409, sense_mid_mv=-0.070228, 
xc33=-2.3539e-06, xs33=0.00038967, xc31=0.00024537, xs31=-0.00044553, 
dc33=-0.0001195, ds33=0.00048954, dc31=0.00035536, ds31=-0.00054124, 
alc=-0.23344, als=0.50754, sense_phase_deg=8.1789, drain_phase_deg=-0.034728, 
drain_lsb_mv=1.1349
```

## sense_settle

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sense output settles to 1/32 of a 16-LSB code step | at most 8 | 2.5394 | cycles | ff_cold_phigh | 1.6311 | 2.5394 | met on the schematic |
| Sense output settles to 1/64 of a 16-LSB code step within a slot's auto-zero | at most 5 | 2.8859 | cycles | ff_cold_phigh | 1.8723 | 2.8859 | met on the schematic |

Figures printed at each corner:

```
sense_settle ff_hot_low: tsupply=9.99e-09, tstep=1.602e-07, 
vbefore=-8.0579e-05, vfinal=0.0066898, vrefpre=0.47226, 
settle_step_mv=6.7704, settle_cycles=1.8676, slot_settle_cycles=2.1347, 
vref_mv=472.26, vref_settle_ns=45.981, zero_settle_ns=35.48
sense_settle ss_cold_plow: tsupply=9.99e-09, tstep=1.6025e-07, 
vbefore=-6.4634e-05, vfinal=0.0058551, vrefpre=0.46483, 
settle_step_mv=5.9197, settle_cycles=1.6311, slot_settle_cycles=1.8723, 
vref_mv=464.82, vref_settle_ns=37.93, zero_settle_ns=38.65
sense_settle ff_cold_phigh: tsupply=9.99e-09, tstep=1.6017e-07, 
vbefore=-6.1672e-05, vfinal=0.014116, vrefpre=0.57643, settle_step_mv=14.178, 
settle_cycles=2.5394, slot_settle_cycles=2.8859, vref_mv=576.43, 
vref_settle_ns=61.39, zero_settle_ns=42.147
sense_settle tt_hot: tsupply=9.99e-09, tstep=1.602e-07, vbefore=-7.0144e-05, 
vfinal=0.006889, vrefpre=0.52547, settle_step_mv=6.9591, 
settle_cycles=2.3224, slot_settle_cycles=2.6347, vref_mv=525.47, 
vref_settle_ns=56.774, zero_settle_ns=24.245
```

## preamp_loop

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Preamplifier phase margin while auto-zeroing | at least 60 | 108.75 | deg | ss_cold_plow | 108.75 | 121.98 | met on the schematic |

Figures printed at each corner:

```
preamp_loop ff_hot_low: preamp_out_cm_v=0.53786, preamp_op_error_v=2.297e-13, 
gain_diff=28.057, gain_cm=1.1234, ugf_diff_hz=1.3254e+08, 
phase_ugf_diff=-58.855, ugf_cm_hz=5.3403e+06, phase_ugf_cm=-21.588, 
loop_gain_diff=28.057, loop_gain_cm=1.1234, pm_diff_deg=121.14, 
pm_cm_deg=158.41, pm_deg=121.14
preamp_loop ss_cold_plow: preamp_out_cm_v=0.26163, 
preamp_op_error_v=3.4367e-13, gain_diff=26.029, gain_cm=1.0755, 
ugf_diff_hz=3.3686e+08, phase_ugf_diff=-71.25, ugf_cm_hz=3.3154e+06, 
phase_ugf_cm=-15.139, loop_gain_diff=26.029, loop_gain_cm=1.0755, 
pm_diff_deg=108.75, pm_cm_deg=164.86, pm_deg=108.75
preamp_loop ff_cold_phigh: preamp_out_cm_v=0.66614, 
preamp_op_error_v=1.0687e-12, gain_diff=43.232, gain_cm=1.1262, 
ugf_diff_hz=1.0452e+08, phase_ugf_diff=-62.66, ugf_cm_hz=4.4852e+06, 
phase_ugf_cm=-23.381, loop_gain_diff=43.232, loop_gain_cm=1.1262, 
pm_diff_deg=117.34, pm_cm_deg=156.62, pm_deg=117.34
preamp_loop tt_hot: preamp_out_cm_v=0.69096, preamp_op_error_v=9.1072e-13, 
gain_diff=32.346, gain_cm=1.115, ugf_diff_hz=1.2689e+08, 
phase_ugf_diff=-58.018, ugf_cm_hz=4.8554e+06, phase_ugf_cm=-20.816, 
loop_gain_diff=32.346, loop_gain_cm=1.115, pm_diff_deg=121.98, 
pm_cm_deg=159.18, pm_deg=121.98
```

## preamp_start

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Preamp output common mode within 5 mV, from the supply ramp's end | at most 100 | 82.802 | ns | tt_hot | 57.858 | 82.802 | met on the schematic |

Figures printed at each corner:

```
preamp_start ff_hot_low: cm_end_v=0.53786, cm_exit=9.1138e-08, 
nb_final_v=0.70375, cm_peak_v=0.53786, cm_settle_ns=81.138, cm_final_v=0.53786
preamp_start ss_cold_plow: cm_end_v=0.26163, cm_exit=7.2467e-08, 
nb_final_v=0.7939, cm_peak_v=0.26163, cm_settle_ns=62.467, cm_final_v=0.26163
preamp_start ff_cold_phigh: cm_end_v=0.66613, cm_exit=6.7858e-08, 
nb_final_v=0.75555, cm_peak_v=0.66613, cm_settle_ns=57.858, cm_final_v=0.66614
preamp_start tt_hot: cm_end_v=0.69096, cm_exit=9.2802e-08, 
nb_final_v=0.72375, cm_peak_v=0.69096, cm_settle_ns=82.802, cm_final_v=0.69096
```

## decide

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wrong decisions of preamp and comparator at +/-0.35 and +/-5 mV | at most 0 | 0 | decisions | ff_hot_low | 0 | 0 | met on the schematic |

Figures printed at each corner:

```
decide ff_hot_low: q1=1.62, q2=3.2252e-06, q3=1.62, q4=3.0739e-06, 
q5=1.7431e-05, q6=1.62, q7=1.62, h1=1.62, h2=0.00042473, h3=1.62, 
h4=0.00042473, h5=0.00042473, h6=1.62, h7=1.62, decide_wrong=0, 
diff1_mv=7.9036, diff2_mv=-7.9535, diff3_mv=112.75, diff4_mv=-7.9049, 
diff5_mv=-113.48, diff6_mv=7.9048, diff7_mv=113.48, cm1_v=0.47877, 
cm2_v=0.4893, cm3_v=0.47932, cm4_v=0.47879, cm5_v=0.48976, cm6_v=0.47878, 
cm7_v=0.48976, diff7_final_mv=115.8 and 3 more
decide ss_cold_plow: q1=1.62, q2=-1.6911e-08, q3=1.62, q4=-1.2403e-08, 
q5=-1.0552e-08, q6=1.62, q7=1.62, h1=1.62, h2=4.9448e-09, h3=1.62, 
h4=4.9e-09, h5=4.901e-09, h6=1.62, h7=1.62, decide_wrong=0, diff1_mv=5.3291, 
diff2_mv=-5.8393, diff3_mv=74.861, diff4_mv=-5.3407, diff5_mv=-81.435, 
diff6_mv=5.3396, diff7_mv=81.435, cm1_v=0.20519, cm2_v=0.21531, 
cm3_v=0.20909, cm4_v=0.20534, cm5_v=0.21893, cm6_v=0.20532, cm7_v=0.21893, 
diff7_final_mv=77.006 and 3 more
decide ff_cold_phigh: q1=1.98, q2=2.9127e-07, q3=1.98, q4=2.137e-07, 
q5=1.6907e-06, q6=1.98, q7=1.98, h1=1.98, h2=1.5101e-07, h3=1.98, 
h4=1.5102e-07, h5=1.5103e-07, h6=1.98, h7=1.98, decide_wrong=0, 
diff1_mv=12.399, diff2_mv=-12.32, diff3_mv=176.57, diff4_mv=-12.343, 
diff5_mv=-176.26, diff6_mv=12.343, diff7_mv=176.26, cm1_v=0.68827, 
cm2_v=0.68923, cm3_v=0.69023, cm4_v=0.69006, cm5_v=0.6894, cm6_v=0.69006, 
cm7_v=0.6894, diff7_final_mv=181.09 and 3 more
decide tt_hot: q1=1.8, q2=-2.1042e-07, q3=1.8, q4=-2.6602e-07, q5=1.4039e-05, 
q6=1.8, q7=1.8, h1=1.8, h2=0.00011379, h3=1.8, h4=0.00011379, h5=0.00011379, 
h6=1.8, h7=1.8, decide_wrong=0, diff1_mv=9.3352, diff2_mv=-9.3148, 
diff3_mv=133.23, diff4_mv=-9.3218, diff5_mv=-133.13, diff6_mv=9.3218, 
diff7_mv=133.13, cm1_v=0.69364, cm2_v=0.69765, cm3_v=0.69366, cm4_v=0.69362, 
cm5_v=0.6977, cm6_v=0.69362, cm7_v=0.6977, diff7_final_mv=137.57 and 3 more
```

## model

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output PSD, 500 Mb/s pseudo-random bitstream (model) | at most -41 | -41.777 | dBm/MHz | ff_cold_phigh | -47.041 | -41.777 | met on the schematic |
| Model against transistors, conversion gain at the same corner | at most 1 | 0.086964 | dB | ff_hot_low | 0.03881 | 0.086964 | met on the schematic |

Figures printed at each corner:

```
model ff_hot_low: model_gain_db=-8.7797, transistor_gain_db=-8.8667, 
gain_error_db=0.086964, model_im3_dbc=-51.292, transistor_im3_dbc=-52.47, 
im3_error_db=1.1781, model_ft_dbc=-38.138, switching_lo=0.55303, 
switching_mean=0.59564, pair_gm_ms=12.849, gate_amplitude_mv=80.818, 
chip_cap_ff=104.79, lsb_mv=0.69033, residual_mv=0.70873, 
noise_dbm_mhz=-100.9, psd_peak_dbm_mhz=-46.573, psd_peak_ghz=4.0005
model ss_cold_plow: model_gain_db=-7.5255, transistor_gain_db=-7.4867, 
gain_error_db=0.03881, model_im3_dbc=-46.324, transistor_im3_dbc=-46.965, 
im3_error_db=0.64099, model_ft_dbc=-40.784, switching_lo=0.55635, 
switching_mean=0.59883, pair_gm_ms=14.414, gate_amplitude_mv=81.908, 
chip_cap_ff=111.31, lsb_mv=0.48426, residual_mv=0.52416, 
noise_dbm_mhz=-101.99, psd_peak_dbm_mhz=-45.374, psd_peak_ghz=4.0035
model ff_cold_phigh: model_gain_db=-4.1171, transistor_gain_db=-4.1592, 
gain_error_db=0.042147, model_im3_dbc=-43.447, transistor_im3_dbc=-42.721, 
im3_error_db=-0.72614, model_ft_dbc=-36.064, switching_lo=0.59513, 
switching_mean=0.59232, pair_gm_ms=20.481, gate_amplitude_mv=79.91, 
chip_cap_ff=108.1, lsb_mv=0.87287, residual_mv=0.87833, 
noise_dbm_mhz=-100.78, psd_peak_dbm_mhz=-41.777, psd_peak_ghz=4.0005
model tt_hot: model_gain_db=-9.1019, transistor_gain_db=-9.1693, 
gain_error_db=0.0674, model_im3_dbc=-51.572, transistor_im3_dbc=-52.128, 
im3_error_db=0.55659, model_ft_dbc=-38.158, switching_lo=0.54757, 
switching_mean=0.62042, pair_gm_ms=11.911, gate_amplitude_mv=81.588, 
chip_cap_ff=107.09, lsb_mv=0.69663, residual_mv=0.72861, 
noise_dbm_mhz=-100.58, psd_peak_dbm_mhz=-47.041, psd_peak_ghz=4.0005
```

