# Crossing runs

Written by make crossings on 2026-12-23. Each block's shortest bench
was run with nominal devices, mixer, dac and sense extracted from their
layouts and the other blocks on the schematic, by
signoff sim crossings/crossings.toml BENCH --corner ff_hot_low,ss_cold_plow,ff_cold_phigh,tt_hot --samples 0.

## upconvert

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain to the 4.5 GHz sideband | at least -12 | -9.201 | dB | tt_hot | -9.201 | -4.1948 | met on the schematic |
| LO+3fbb product at 5.5 GHz, re 4.5 GHz sideband | at most -30 | -42.573 | dBc | ff_cold_phigh | -52.301 | -42.573 | met on the schematic |
| Conversion gain (stretch) | at least -8 | -9.201 | dB | tt_hot | -9.201 | -4.1948 | missed on the schematic (stretch) |

Figures printed at each corner:

```
upconvert ff_hot_low: idd_avg=-0.0012526, idd_ma=1.2526, gain_db=-8.9028, 
im3_dbc=-52.301
upconvert ss_cold_plow: idd_avg=-0.0010117, idd_ma=1.0117, gain_db=-7.5177, 
im3_dbc=-46.843
upconvert ff_cold_phigh: idd_avg=-0.0012189, idd_ma=1.2189, gain_db=-4.1948, 
im3_dbc=-42.573
upconvert tt_hot: idd_avg=-0.0012637, idd_ma=1.2637, gain_db=-9.201, 
im3_dbc=-51.963
```

## startup

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| nb within 1 mV of its final value, from the supply ramp's end | at most 80 | 31.515 | ns | ff_hot_low | 21.518 | 31.515 | met on the schematic |
| vcm within 1 mV of its final value, from the supply ramp's end | at most 80 | 45.011 | ns | tt_hot | 32.265 | 45.011 | met on the schematic |
| Sense switch-side reference within 1 mV, from the supply ramp's end | at most 80 | 62.018 | ns | ff_cold_phigh | 41.265 | 62.018 | met on the schematic |
| Gate difference at code 48 within a quarter LSB, from the supply ramp's end | at most 80 | 39.265 | ns | ff_hot_low | 24.515 | 39.265 | met on the schematic |
| Sense output at code 48 within 0.12 mV, from the supply ramp's end | at most 80 | 51.761 | ns | tt_hot | 28.268 | 51.761 | met on the schematic |

Figures printed at each corner:

```
startup ff_hot_low: strobe_samples=81, nb_settle_ns=31.515, 
vcm_settle_ns=44.015, vref_settle_ns=46.515, iref_settle_ns=30.265, 
gate_settle_ns=39.265, sense_settle_ns=37.265, gate_final_mv=-10.988
startup ss_cold_plow: strobe_samples=81, nb_settle_ns=24.765, 
vcm_settle_ns=32.265, vref_settle_ns=41.265, iref_settle_ns=23.265, 
gate_settle_ns=24.515, sense_settle_ns=29.765, gate_final_mv=-7.6817
startup ff_cold_phigh: strobe_samples=81, nb_settle_ns=21.518, 
vcm_settle_ns=36.018, vref_settle_ns=62.018, iref_settle_ns=21.018, 
gate_settle_ns=30.268, sense_settle_ns=28.268, gate_final_mv=-13.488
startup tt_hot: strobe_samples=81, nb_settle_ns=30.512, vcm_settle_ns=45.011, 
vref_settle_ns=57.511, iref_settle_ns=30.512, gate_settle_ns=29.512, 
sense_settle_ns=51.761, gate_final_mv=-11.118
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
| Sense output per LSB about mid-code, positive for the wiring of the top level | at least 0.3 | 0.37255 | mV | ss_cold_plow | 0.37255 | 0.94133 | met on the schematic |

Figures printed at each corner:

```
sense ff_hot_low: tsupply=9.99e-09, ts1=1.602e-07, ts2=3.0023e-07, 
ts3=4.4023e-07, v32=-8.0729e-05, v33=0.00033514, v32b=-8.0745e-05, 
v31=-0.00060414, sense_lsb_mv=0.46964, sense_up_mv=0.41587, 
sense_down_mv=0.41588, sense_carry_mv=0.5234, sense_mid_mv=-0.080745, 
xc33=4.3998e-05, xs33=0.00039598, xc31=0.00021881, xs31=-0.00044556, 
dc33=-9.8004e-05, ds33=0.00052549, dc31=0.00034697, ds31=-0.00055336, 
alc=-0.21018, als=0.4566, sense_phase_deg=12.982, drain_phase_deg=2.3031, 
drain_lsb_mv=1.167
sense ss_cold_plow: tsupply=9.99e-09, ts1=1.6025e-07, ts2=3.0032e-07, 
ts3=4.4032e-07, v32=-6.4888e-05, v33=0.00031411, v32b=-6.4909e-05, 
v31=-0.00043098, sense_lsb_mv=0.37255, sense_up_mv=0.379, 
sense_down_mv=0.37902, sense_carry_mv=0.36608, sense_mid_mv=-0.064909, 
xc33=7.6516e-07, xs33=0.00032911, xc31=0.00015861, xs31=-0.00029402, 
dc33=-0.00013463, ds33=0.00043272, dc31=0.00024509, ds31=-0.00035388, 
alc=-0.20695, als=0.45848, sense_phase_deg=10.079, drain_phase_deg=-1.4745, 
drain_lsb_mv=0.87346
sense ff_cold_phigh: tsupply=9.99e-09, ts1=1.6017e-07, ts2=3.0021e-07, 
ts3=4.4021e-07, v32=-6.1598e-05, v33=0.00082454, v32b=-6.1619e-05, 
v31=-0.0010581, sense_lsb_mv=0.94133, sense_up_mv=0.88614, 
sense_down_mv=0.88616, sense_carry_mv=0.99651, sense_mid_mv=-0.061619, 
xc33=-0.00012293, xs33=0.00086453, xc31=0.00023052, xs31=-0.0011085, 
dc33=-0.00033105, ds33=0.0010629, dc31=0.00042729, ds31=-0.0013849, 
alc=-0.25809, als=0.55803, sense_phase_deg=14.664, drain_phase_deg=7.6071, 
drain_lsb_mv=2.5625
sense tt_hot: tsupply=9.99e-09, ts1=1.602e-07, ts2=3.0023e-07, 
ts3=4.4023e-07, v32=-7.0096e-05, v33=0.00035036, v32b=-7.0214e-05, 
v31=-0.00061153, sense_lsb_mv=0.48094, sense_up_mv=0.42046, 
sense_down_mv=0.42057, sense_carry_mv=0.54131, sense_mid_mv=-0.070214, 
xc33=-2.3879e-06, xs33=0.00038969, xc31=0.00024536, xs31=-0.00044558, 
dc33=-0.00011949, ds33=0.00048955, dc31=0.00035532, ds31=-0.00054122, 
alc=-0.23344, als=0.50754, sense_phase_deg=8.179, drain_phase_deg=-0.033348, 
drain_lsb_mv=1.1349
```

## sense_settle

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sense output settles to 1/32 of a 16-LSB code step | at most 8 | 2.5336 | cycles | ff_cold_phigh | 1.6553 | 2.5336 | met on the schematic |
| Sense output settles to 1/64 of a 16-LSB code step within a slot's auto-zero | at most 5 | 2.8796 | cycles | ff_cold_phigh | 1.9099 | 2.8796 | met on the schematic |

Figures printed at each corner:

```
sense_settle ff_hot_low: tsupply=9.99e-09, tstep=1.602e-07, 
vbefore=-8.0739e-05, vfinal=0.0067107, vrefpre=0.47762, 
settle_step_mv=6.7914, settle_cycles=1.8866, slot_settle_cycles=2.1557, 
vref_mv=477.62, vref_settle_ns=46.916, zero_settle_ns=35.776
sense_settle ss_cold_plow: tsupply=9.99e-09, tstep=1.6025e-07, 
vbefore=-6.4897e-05, vfinal=0.0058705, vrefpre=0.47525, 
settle_step_mv=5.9354, settle_cycles=1.6553, slot_settle_cycles=1.9099, 
vref_mv=475.25, vref_settle_ns=40.02, zero_settle_ns=38.717
sense_settle ff_cold_phigh: tsupply=9.99e-09, tstep=1.6017e-07, 
vbefore=-6.1608e-05, vfinal=0.014058, vrefpre=0.56695, settle_step_mv=14.119, 
settle_cycles=2.5336, slot_settle_cycles=2.8796, vref_mv=566.95, 
vref_settle_ns=61.891, zero_settle_ns=42.456
sense_settle tt_hot: tsupply=9.99e-09, tstep=1.602e-07, vbefore=-7.0124e-05, 
vfinal=0.0068996, vrefpre=0.52714, settle_step_mv=6.9698, 
settle_cycles=2.3365, slot_settle_cycles=2.6619, vref_mv=527.14, 
vref_settle_ns=57.78, zero_settle_ns=23.88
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

Run after make crossings had finished, with the same command and corners
(signoff sim crossings/crossings.toml model --corner
ff_cold_phigh,ff_hot_low,ss_cold_plow,tt_hot --samples 0), before model
joined the make target's bench list. Its exit status was not recorded.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output PSD, 500 Mb/s pseudo-random bitstream (model) | at most -41 | -41.842 | dBm/MHz | ff_cold_phigh | -47.11 | -41.842 | met on the schematic |
| Model against transistors, conversion gain at the same corner | at most 1 | 0.066896 | dB | ss_cold_plow | 0.02836 | 0.066896 | met on the schematic |

Figures printed at each corner:

```
model ff_cold_phigh: model_gain_db=-4.1664, model_im3_dbc=-53.482, 
model_ft_dbc=-36.079, switching_lo=0.59513, switching_mean=0.59221, 
pair_gm_ms=20.481, gate_amplitude_mv=79.91, chip_cap_ff=106.44, 
lsb_mv=0.87287, residual_mv=0.87833, noise_dbm_mhz=-100.84, 
psd_peak_dbm_mhz=-41.842, psd_peak_ghz=4.0005, transistor_gain_db=-4.1948, 
transistor_im3_dbc=-42.573, gain_error_db=0.02836
model ff_hot_low: model_gain_db=-8.8362, model_im3_dbc=-56.702, 
model_ft_dbc=-38.142, switching_lo=0.55303, switching_mean=0.5956, 
pair_gm_ms=12.849, gate_amplitude_mv=80.818, chip_cap_ff=103.35, 
lsb_mv=0.69033, residual_mv=0.70873, noise_dbm_mhz=-100.97, 
psd_peak_dbm_mhz=-46.634, psd_peak_ghz=4.0005, transistor_gain_db=-8.9028, 
transistor_im3_dbc=-52.301, gain_error_db=0.066587
model ss_cold_plow: model_gain_db=-7.5846, model_im3_dbc=-51.453, 
model_ft_dbc=-40.795, switching_lo=0.55632, switching_mean=0.5988, 
pair_gm_ms=14.414, gate_amplitude_mv=81.908, chip_cap_ff=109.74, 
lsb_mv=0.48426, residual_mv=0.52416, noise_dbm_mhz=-102.06, 
psd_peak_dbm_mhz=-45.444, psd_peak_ghz=4.0005, transistor_gain_db=-7.5177, 
transistor_im3_dbc=-46.843, gain_error_db=0.066896
model tt_hot: model_gain_db=-9.1583, model_im3_dbc=-59.985, 
model_ft_dbc=-38.171, switching_lo=0.54758, switching_mean=0.62037, 
pair_gm_ms=11.911, gate_amplitude_mv=81.588, chip_cap_ff=105.4, 
lsb_mv=0.69663, residual_mv=0.72861, noise_dbm_mhz=-100.66, 
psd_peak_dbm_mhz=-47.11, psd_peak_ghz=4.0005, transistor_gain_db=-9.201, 
transistor_im3_dbc=-51.963, gain_error_db=0.042716
```

