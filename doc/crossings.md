# Crossing runs

Written by make crossings on 2026-12-23. Each block's shortest bench
was run with nominal devices, mixer, dac and sense extracted from their
layouts and the other blocks on the schematic, by
signoff sim crossings/crossings.toml BENCH --corner ff_hot_low,ss_cold_plow,ff_cold_phigh,tt_hot --samples 0.

## upconvert

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain to the 4.5 GHz sideband | at least -12 | -9.7205 | dB | tt_hot | -9.7205 | -4.9902 | met on the schematic |
| LO+3fbb product at 5.5 GHz, re 4.5 GHz sideband | at most -30 | -47.349 | dBc | ff_cold_phigh | -57.135 | -47.349 | met on the schematic |
| Conversion gain (stretch) | at least -8 | -9.7205 | dB | tt_hot | -9.7205 | -4.9902 | missed on the schematic (stretch) |

Figures printed at each corner:

```
upconvert ff_hot_low: idd_avg=-0.0012528, idd_ma=1.2528, gain_db=-9.1001, 
im3_dbc=-57.135
upconvert ss_cold_plow: idd_avg=-0.0010119, idd_ma=1.0119, gain_db=-7.9812, 
im3_dbc=-51.279
upconvert ff_cold_phigh: idd_avg=-0.00122, idd_ma=1.22, gain_db=-4.9902, 
im3_dbc=-47.349
upconvert tt_hot: idd_avg=-0.0012638, idd_ma=1.2638, gain_db=-9.7205, 
im3_dbc=-56.665
```

## startup

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| nb within 1 mV of its final value, from the supply ramp's end | at most 80 | 31.52 | ns | ff_hot_low | 21.517 | 31.52 | met on the schematic |
| vcm within 1 mV of its final value, from the supply ramp's end | at most 80 | 45.017 | ns | tt_hot | 32.265 | 45.017 | met on the schematic |
| Sense switch-side reference within 1 mV, from the supply ramp's end | at most 80 | 61.267 | ns | ff_cold_phigh | 41.015 | 61.267 | met on the schematic |
| Gate difference at code 48 within a quarter LSB, from the supply ramp's end | at most 80 | 39.27 | ns | ff_hot_low | 24.515 | 39.27 | met on the schematic |
| Sense output at code 48 within 0.12 mV, from the supply ramp's end | at most 80 | 57.767 | ns | tt_hot | 32.015 | 57.767 | met on the schematic |

Figures printed at each corner:

```
startup ff_hot_low: strobe_samples=81, nb_settle_ns=31.52, 
vcm_settle_ns=44.02, vref_settle_ns=45.77, iref_settle_ns=30.27, 
gate_settle_ns=39.27, sense_settle_ns=40.02, gate_final_mv=-11.111
startup ss_cold_plow: strobe_samples=81, nb_settle_ns=24.765, 
vcm_settle_ns=32.265, vref_settle_ns=41.015, iref_settle_ns=23.265, 
gate_settle_ns=24.515, sense_settle_ns=32.015, gate_final_mv=-7.7945
startup ff_cold_phigh: strobe_samples=81, nb_settle_ns=21.517, 
vcm_settle_ns=36.017, vref_settle_ns=61.267, iref_settle_ns=21.017, 
gate_settle_ns=30.767, sense_settle_ns=32.517, gate_final_mv=-13.85
startup tt_hot: strobe_samples=81, nb_settle_ns=30.517, vcm_settle_ns=45.017, 
vref_settle_ns=56.767, iref_settle_ns=30.517, gate_settle_ns=29.517, 
sense_settle_ns=57.767, gate_final_mv=-11.261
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
| Sense output per LSB about mid-code, positive for the wiring of the top level | at least 0.3 | 0.51031 | mV | ss_cold_plow | 0.51031 | 1.4799 | met on the schematic |

Figures printed at each corner:

```
sense ff_hot_low: tsupply=9.99e-09, ts1=1.602e-07, ts2=3.0023e-07, 
ts3=4.4023e-07, v32=-6.1607e-05, v33=0.00050752, v32b=-6.1628e-05, 
v31=-0.0007783, sense_lsb_mv=0.64291, sense_up_mv=0.56912, 
sense_down_mv=0.56915, sense_carry_mv=0.71667, sense_mid_mv=-0.061628, 
xc33=-7.897e-05, xs33=0.00045474, xc31=0.00036767, xs31=-0.00047501, 
dc33=-0.00026427, ds33=0.00057188, dc31=0.00054927, ds31=-0.00054317, 
alc=-0.21019, als=0.45662, sense_phase_deg=-0.94149, drain_phase_deg=-11.397, 
drain_lsb_mv=1.3803
sense ss_cold_plow: tsupply=9.99e-09, ts1=1.6025e-07, ts2=3.0032e-07, 
ts3=4.4032e-07, v32=-5.0427e-05, v33=0.00046826, v32b=-5.0451e-05, 
v31=-0.00055235, sense_lsb_mv=0.51031, sense_up_mv=0.51869, 
sense_down_mv=0.51872, sense_carry_mv=0.5019, sense_mid_mv=-0.050451, 
xc33=-0.00011125, xs33=0.00036773, xc31=0.00026257, xs31=-0.0003075, 
dc33=-0.00028407, ds33=0.00045321, dc31=0.00038544, ds31=-0.00033529, 
alc=-0.20696, als=0.45849, sense_phase_deg=-4.6753, drain_phase_deg=-16.04, 
drain_lsb_mv=1.0344
sense ff_cold_phigh: tsupply=9.99e-09, ts1=1.6017e-07, ts2=3.0021e-07, 
ts3=4.4021e-07, v32=-3.7635e-05, v33=0.0013052, v32b=-3.7666e-05, 
v31=-0.0016545, sense_lsb_mv=1.4799, sense_up_mv=1.3429, 
sense_down_mv=1.3429, sense_carry_mv=1.6168, sense_mid_mv=-0.037666, 
xc33=-0.00053871, xs33=0.00095198, xc31=0.00071591, xs31=-0.0012241, 
dc33=-0.00084188, ds33=0.001095, dc31=0.0010364, ds31=-0.0014259, 
alc=-0.2581, als=0.55806, sense_phase_deg=-5.1447, drain_phase_deg=-11.87, 
drain_lsb_mv=3.1437
sense tt_hot: tsupply=9.99e-09, ts1=1.602e-07, ts2=3.0023e-07, 
ts3=4.4023e-07, v32=-4.1354e-05, v33=0.00054862, v32b=-4.1534e-05, 
v31=-0.00081486, sense_lsb_mv=0.68174, sense_up_mv=0.58997, 
sense_down_mv=0.59015, sense_carry_mv=0.77333, sense_mid_mv=-0.041534, 
xc33=-0.00015592, xs33=0.00043993, xc31=0.00043402, xs31=-0.0004617, 
dc33=-0.00031458, ds33=0.00052456, dc31=0.00059624, ds31=-0.00051282, 
alc=-0.23345, als=0.50756, sense_phase_deg=-8.4965, drain_phase_deg=-16.583, 
drain_lsb_mv=1.3805
```

## sense_settle

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sense output settles to 1/32 of a 16-LSB code step | at most 8 | 2.5421 | cycles | ff_cold_phigh | 1.6557 | 2.5421 | met on the schematic |
| Sense output settles to 1/64 of a 16-LSB code step within a slot's auto-zero | at most 5 | 2.8919 | cycles | ff_cold_phigh | 1.904 | 2.8919 | met on the schematic |

Figures printed at each corner:

```
sense_settle ff_hot_low: tsupply=9.99e-09, tstep=1.602e-07, 
vbefore=-6.1616e-05, vfinal=0.0092516, vrefpre=0.47762, 
settle_step_mv=9.3132, settle_cycles=1.8887, slot_settle_cycles=2.156, 
vref_mv=477.62, vref_settle_ns=46.219, zero_settle_ns=38.817
sense_settle ss_cold_plow: tsupply=9.99e-09, tstep=1.6025e-07, 
vbefore=-5.0489e-05, vfinal=0.0080302, vrefpre=0.47525, 
settle_step_mv=8.0807, settle_cycles=1.6557, slot_settle_cycles=1.904, 
vref_mv=475.25, vref_settle_ns=39.89, zero_settle_ns=41.553
sense_settle ff_cold_phigh: tsupply=9.99e-09, tstep=1.6017e-07, 
vbefore=-3.7636e-05, vfinal=0.021233, vrefpre=0.56695, settle_step_mv=21.271, 
settle_cycles=2.5421, slot_settle_cycles=2.8919, vref_mv=566.95, 
vref_settle_ns=61.552, zero_settle_ns=47.599
sense_settle tt_hot: tsupply=9.99e-09, tstep=1.602e-07, vbefore=-4.1399e-05, 
vfinal=0.009682, vrefpre=0.5271, settle_step_mv=9.7234, settle_cycles=2.3412, 
slot_settle_cycles=2.6657, vref_mv=527.1, vref_settle_ns=57.019, 
zero_settle_ns=42.757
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

