# Extracted macro runs

Written by make macro on 2026-12-24, with the macro caeltone extracted
from its layout, wiring between blocks included, and nominal devices.

## upconvert

signoff sim crossings/macro.toml upconvert --corner tt,ss_cold,ss_hot,ff_cold,ff_hot_low,ss_cold_plow,ff_cold_phigh,tt_hot --samples 0, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain to the 4.5 GHz sideband on the extracted macro, wiring between blocks included | at least -12 | -9.1114 | dB | tt_hot | -9.1114 | -4.2515 | met |

Figures printed at each corner:

```
upconvert tt: idd_avg=-0.0011531, idd_ma=1.1531, gain_db=-7.5848, 
im3_dbc=-49.583
upconvert ss_cold: idd_avg=-0.0010513, idd_ma=1.0513, gain_db=-7.0038, 
im3_dbc=-48.414
upconvert ss_hot: idd_avg=-0.0012379, idd_ma=1.2379, gain_db=-8.8801, 
im3_dbc=-54.546
upconvert ff_cold: idd_avg=-0.0011831, idd_ma=1.1831, gain_db=-4.515, 
im3_dbc=-43.818
upconvert ff_hot_low: idd_avg=-0.0012434, idd_ma=1.2434, gain_db=-8.829, 
im3_dbc=-53.666
upconvert ss_cold_plow: idd_avg=-0.0010171, idd_ma=1.0171, gain_db=-7.4024, 
im3_dbc=-48.309
upconvert ff_cold_phigh: idd_avg=-0.001199, idd_ma=1.199, gain_db=-4.2515, 
im3_dbc=-43.513
upconvert tt_hot: idd_avg=-0.0012613, idd_ma=1.2612, gain_db=-9.1114, 
im3_dbc=-53.189
```

## system

signoff sim crossings/macro.toml system --corner tt --samples 0, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

Figures printed at each corner:

```
system tt: t_release=9.3401e-08, t_done=9.906e-07, cal_cycles=45, d5f=1.8002, 
d4f=2.0841e-05, d3f=2.0973e-05, d2f=2.1981e-05, d1f=2.5313e-05, d0f=1.8002, 
code_final=33, i_core=-0.00029141, i_pair=-0.0011543, idd_ma=1.4457, 
pair_ma=1.1543, peak_p=1.921, peak_n=1.9191, peak_m1=1.8985, peak_m2=1.8967, 
peak_m3=0.23599, drain_peak_v=1.9209, vds_pair_peak_v=1.8985, 
vds_tail_peak_v=0.23599, sense_vgd_peak_v=1.3322, sense_vgs_peak_v=1.3321, 
gain_db=-7.5781, ft_dbc=-38.151, ft_precal_dbc=-59.598, im3_dbc=-50.331
```

