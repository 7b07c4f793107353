# Extracted macro runs

Written by make macro on 2026-12-25, with the macro caeltone extracted
from its layout, wiring between blocks included.

## upconvert

signoff sim crossings/macro.toml upconvert --corner tt,ss_cold,ss_hot,ff_cold,ff_hot_low,ss_cold_plow,ff_cold_phigh,tt_hot --samples 0, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain to the 4.5 GHz sideband on the extracted macro, wiring between blocks included | at least -12 | -9.111 | dB | tt_hot | -9.111 | -4.2538 | met |

Figures printed by signoff sim:

```
upconvert tt: idd_avg=-0.0011524, idd_ma=1.1524, gain_db=-7.5847, 
im3_dbc=-49.58
upconvert ss_cold: idd_avg=-0.0010502, idd_ma=1.0502, gain_db=-7.0065, 
im3_dbc=-48.455
upconvert ss_hot: idd_avg=-0.0012367, idd_ma=1.2367, gain_db=-8.8817, 
im3_dbc=-54.597
upconvert ff_cold: idd_avg=-0.0011826, idd_ma=1.1826, gain_db=-4.5165, 
im3_dbc=-43.828
upconvert ff_hot_low: idd_avg=-0.0012424, idd_ma=1.2424, gain_db=-8.8273, 
im3_dbc=-53.713
upconvert ss_cold_plow: idd_avg=-0.001016, idd_ma=1.016, gain_db=-7.4037, 
im3_dbc=-48.357
upconvert ff_cold_phigh: idd_avg=-0.0011986, idd_ma=1.1986, gain_db=-4.2538, 
im3_dbc=-43.526
upconvert tt_hot: idd_avg=-0.0012604, idd_ma=1.2604, gain_db=-9.111, 
im3_dbc=-53.222
```

## system

signoff sim crossings/macro.toml system --corner tt,ss_cold,ss_hot,ff_cold,ss_hot_1v98 --samples 0, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code found by the search on the extracted macro, less the code that nulls the antenna's 4 GHz line | at least -1, at most 1 | 0.91458 | LSB | ss_hot | -0.10387 | 0.91458 | met |

Each run's figures, from its logs:

| Run | code_final | null_code | code_gap | ft_precal_dbc | ft_dbc |
|---|---|---|---|---|---|
| ff_cold nominal | 32 | 32.092339 | -0.092339 | -53.372863 | -57.943705 |
| ss_cold nominal | 32 | 32.063405 | -0.063405 | -56.584537 | -55.380984 |
| ss_hot nominal | 33 | 32.085415 | 0.914585 | -50.382708 | -39.108698 |
| ss_hot_1v98 nominal | 33 | 32.149703 | 0.850297 | -50.204468 | -39.479008 |
| tt nominal | 32 | 32.103866 | -0.103866 | -54.015929 | -53.330998 |

Figures printed by signoff sim:

```
system tt: t_release=9.3401e-08, t_done=9.906e-07, cal_cycles=45, d5f=1.8002, 
d4f=2.0006e-05, d3f=1.9675e-05, d2f=1.9792e-05, d1f=2.0169e-05, 
d0f=1.6551e-05, code_final=32, i_core=-0.00029157, i_pair=-0.0011572, 
idd_ma=1.4488, pair_ma=1.1572, peak_p=1.9205, peak_n=1.9206, peak_m1=1.898, 
peak_m2=1.898, peak_m3=0.23517, drain_peak_v=1.9205, vds_pair_peak_v=1.898, 
vds_tail_peak_v=0.23517, sense_vgd_peak_v=1.3342, sense_vgs_peak_v=1.3342, 
gain_db=-7.564, ft_dbc=-53.331, ft_precal_dbc=-54.016, im3_dbc=-50.287, 
null_code=32.104, code_gap=-0.10387
system ss_cold: t_release=9.3401e-08, t_done=9.9067e-07, cal_cycles=45, 
d5f=1.6201, d4f=1.8682e-05, d3f=1.8905e-05, d2f=1.9284e-05, d1f=1.9844e-05, 
d0f=1.5948e-05, code_final=32, i_core=-0.00027745, i_pair=-0.0010546, 
idd_ma=1.332, pair_ma=1.0546, peak_p=1.7464, peak_n=1.7463, peak_m1=1.725, 
peak_m2=1.7249, peak_m3=0.21026, drain_peak_v=1.7464, vds_pair_peak_v=1.725, 
vds_tail_peak_v=0.21026, sense_vgd_peak_v=1.2239, sense_vgs_peak_v=1.2241, 
gain_db=-7.0147, ft_dbc=-55.381, ft_precal_dbc=-56.585, im3_dbc=-49.145, 
null_code=32.063, code_gap=-0.063405
system ss_hot: t_release=9.3401e-08, t_done=9.9065e-07, cal_cycles=45, 
d5f=1.6201, d4f=3.0614e-05, d3f=3.0901e-05, d2f=3.1196e-05, d1f=3.3367e-05, 
d0f=1.6202, code_final=33, i_core=-0.00029202, i_pair=-0.0012473, 
idd_ma=1.5393, pair_ma=1.2473, peak_p=1.7373, peak_n=1.736, peak_m1=1.6977, 
peak_m2=1.6964, peak_m3=0.27276, drain_peak_v=1.7373, vds_pair_peak_v=1.6977, 
vds_tail_peak_v=0.27276, sense_vgd_peak_v=1.215, sense_vgs_peak_v=1.2133, 
gain_db=-8.847, ft_dbc=-39.109, ft_precal_dbc=-50.383, im3_dbc=-55.423, 
null_code=32.085, code_gap=0.91458
system ff_cold: t_release=9.3401e-08, t_done=9.9057e-07, cal_cycles=45, 
d5f=1.9802, d4f=1.5402e-05, d3f=1.4119e-05, d2f=1.3945e-05, d1f=1.4163e-05, 
d0f=1.1988e-05, code_final=32, i_core=-0.00029399, i_pair=-0.0011845, 
idd_ma=1.4785, pair_ma=1.1845, peak_p=2.1336, peak_n=2.1337, peak_m1=2.1187, 
peak_m2=2.1187, peak_m3=0.22416, drain_peak_v=2.1337, vds_pair_peak_v=2.1187, 
vds_tail_peak_v=0.22416, sense_vgd_peak_v=1.4707, sense_vgs_peak_v=1.4707, 
gain_db=-4.4913, ft_dbc=-57.944, ft_precal_dbc=-53.373, im3_dbc=-44.445, 
null_code=32.092, code_gap=-0.092339
system ss_hot_1v98: t_release=9.3401e-08, t_done=9.9061e-07, cal_cycles=45, 
d5f=1.9802, d4f=2.8054e-05, d3f=2.8068e-05, d2f=2.9439e-05, d1f=3.4731e-05, 
d0f=1.9802, code_final=33, i_core=-0.00030072, i_pair=-0.0013039, 
idd_ma=1.6046, pair_ma=1.3039, peak_p=2.0935, peak_n=2.092, peak_m1=2.0611, 
peak_m2=2.0597, peak_m3=0.26843, drain_peak_v=2.0935, vds_pair_peak_v=2.0611, 
vds_tail_peak_v=0.26843, sense_vgd_peak_v=1.4576, sense_vgs_peak_v=1.456, 
gain_db=-8.8279, ft_dbc=-39.479, ft_precal_dbc=-50.204, im3_dbc=-53.833, 
null_code=32.15, code_gap=0.8503
```

## system_samples

signoff sim crossings/macro.toml system --corner tt,ss_cold,ss_hot,ff_cold --samples 3, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code found by the search on the extracted macro, less the code that nulls the antenna's 4 GHz line | at least -1, at most 1 | 0.91458 | LSB | ss_hot | -0.10387 | 0.91458 | met |
| LO feedthrough after calibration on the extracted macro, fixed-seed mismatch samples | at most -25 | -37.078 | dBc | ss_hot sample 1 | -58.735 | -37.078 | met |
| LO feedthrough after calibration on the extracted macro, stretch, fixed-seed mismatch samples | at most -35 | -37.078 | dBc | ss_hot sample 1 | -58.735 | -37.078 | met (stretch) |
| LO feedthrough after calibration on the extracted macro at ss, 1.98 V, 125 C, fixed-seed mismatch samples | at most -25 | -37.078 | dBc | ss_hot sample 1 | -58.735 | -37.078 | met |

Each run's figures, from its logs:

| Run | code_final | null_code | code_gap | ft_precal_dbc | ft_dbc |
|---|---|---|---|---|---|
| ff_cold nominal | 32 | 32.092339 | -0.092339 | -53.372863 | -57.943705 |
| ff_cold sample 1 | 36 | 35.317520 | 0.682480 | -27.230418 | -39.934007 |
| ff_cold sample 2 | 33 | 33.348580 | -0.348580 | -35.100117 | -49.601293 |
| ff_cold sample 3 | 34 | 34.165573 | -0.165573 | -31.075690 | -57.844861 |
| ss_cold nominal | 32 | 32.063405 | -0.063405 | -56.584537 | -55.380984 |
| ss_cold sample 1 | 35 | 35.333226 | -0.333226 | -28.114622 | -49.636908 |
| ss_cold sample 2 | 33 | 33.298492 | -0.298492 | -36.095832 | -48.415561 |
| ss_cold sample 3 | 35 | 34.309127 | 0.690873 | -31.429609 | -40.523456 |
| ss_hot nominal | 33 | 32.085415 | 0.914585 | -50.382708 | -39.108698 |
| ss_hot sample 1 | 34 | 35.273941 | -1.273941 | -27.931344 | -37.077876 |
| ss_hot sample 2 | 33 | 33.368862 | -0.368862 | -34.857819 | -46.986416 |
| ss_hot sample 3 | 35 | 34.249277 | 0.750723 | -32.109326 | -39.221507 |
| tt nominal | 32 | 32.103866 | -0.103866 | -54.015929 | -53.330998 |
| tt sample 1 | 35 | 35.261616 | -0.261616 | -27.950644 | -52.950846 |
| tt sample 2 | 33 | 33.343420 | -0.343420 | -35.535415 | -48.228675 |
| tt sample 3 | 34 | 34.167564 | -0.167564 | -31.726180 | -58.734738 |

Figures printed by signoff sim:

```
system tt: t_release=9.3401e-08, t_done=9.906e-07, cal_cycles=45, d5f=1.8002, 
d4f=2.0006e-05, d3f=1.9675e-05, d2f=1.9792e-05, d1f=2.0169e-05, 
d0f=1.6551e-05, code_final=32, i_core=-0.00029157, i_pair=-0.0011572, 
idd_ma=1.4488, pair_ma=1.1572, peak_p=1.9205, peak_n=1.9206, peak_m1=1.898, 
peak_m2=1.898, peak_m3=0.23517, drain_peak_v=1.9205, vds_pair_peak_v=1.898, 
vds_tail_peak_v=0.23517, sense_vgd_peak_v=1.3342, sense_vgs_peak_v=1.3342, 
gain_db=-7.564, ft_dbc=-53.331, ft_precal_dbc=-54.016, im3_dbc=-50.287, 
null_code=32.104, code_gap=-0.10387
system ss_cold: t_release=9.3401e-08, t_done=9.9067e-07, cal_cycles=45, 
d5f=1.6201, d4f=1.8682e-05, d3f=1.8905e-05, d2f=1.9284e-05, d1f=1.9844e-05, 
d0f=1.5948e-05, code_final=32, i_core=-0.00027745, i_pair=-0.0010546, 
idd_ma=1.332, pair_ma=1.0546, peak_p=1.7464, peak_n=1.7463, peak_m1=1.725, 
peak_m2=1.7249, peak_m3=0.21026, drain_peak_v=1.7464, vds_pair_peak_v=1.725, 
vds_tail_peak_v=0.21026, sense_vgd_peak_v=1.2239, sense_vgs_peak_v=1.2241, 
gain_db=-7.0147, ft_dbc=-55.381, ft_precal_dbc=-56.585, im3_dbc=-49.145, 
null_code=32.063, code_gap=-0.063405
system ss_hot: t_release=9.3401e-08, t_done=9.9065e-07, cal_cycles=45, 
d5f=1.6201, d4f=3.0614e-05, d3f=3.0901e-05, d2f=3.1196e-05, d1f=3.3367e-05, 
d0f=1.6202, code_final=33, i_core=-0.00029202, i_pair=-0.0012473, 
idd_ma=1.5393, pair_ma=1.2473, peak_p=1.7373, peak_n=1.736, peak_m1=1.6977, 
peak_m2=1.6964, peak_m3=0.27276, drain_peak_v=1.7373, vds_pair_peak_v=1.6977, 
vds_tail_peak_v=0.27276, sense_vgd_peak_v=1.215, sense_vgs_peak_v=1.2133, 
gain_db=-8.847, ft_dbc=-39.109, ft_precal_dbc=-50.383, im3_dbc=-55.423, 
null_code=32.085, code_gap=0.91458
system ff_cold: t_release=9.3401e-08, t_done=9.9057e-07, cal_cycles=45, 
d5f=1.9802, d4f=1.5402e-05, d3f=1.4119e-05, d2f=1.3945e-05, d1f=1.4163e-05, 
d0f=1.1988e-05, code_final=32, i_core=-0.00029399, i_pair=-0.0011845, 
idd_ma=1.4785, pair_ma=1.1845, peak_p=2.1336, peak_n=2.1337, peak_m1=2.1187, 
peak_m2=2.1187, peak_m3=0.22416, drain_peak_v=2.1337, vds_pair_peak_v=2.1187, 
vds_tail_peak_v=0.22416, sense_vgd_peak_v=1.4707, sense_vgs_peak_v=1.4707, 
gain_db=-4.4913, ft_dbc=-57.944, ft_precal_dbc=-53.373, im3_dbc=-44.445, 
null_code=32.092, code_gap=-0.092339
system tt mismatch: t_release=9.3401e-08, t_done=9.9059e-07..9.9061e-07(sigma 
8.51e-12), cal_cycles=45, d5f=1.8002..1.8002(sigma 9.07e-06), 
d4f=2.1067e-05..2.1542e-05(sigma 2.6e-07), d3f=2.1293e-05..2.2079e-05(sigma 
3.93e-07), d2f=2.1975e-05..2.4984e-05(sigma 1.64e-06), 
d1f=2.5875e-05..1.8002(sigma 1.04), d0f=2.2295e-05..1.8002(sigma 1.04), 
code_final=33..35(sigma 1), i_core=-0.00029471..-0.00028967(sigma 2.57e-06), 
i_pair=-0.0011262..-0.0011103(sigma 8.11e-06), idd_ma=1.3999..1.4209(sigma 
0.0105), pair_ma=1.1103..1.1262(sigma 0.00811), peak_p=1.9145..1.9163(sigma 
0.000906), peak_n=1.9142..1.9159(sigma 0.000864), 
peak_m1=1.8931..1.8944(sigma 0.000695), peak_m2=1.8928..1.8942(sigma 
0.000676), peak_m3=0.22959..0.23157(sigma 0.000991), 
drain_peak_v=1.9144..1.9163(sigma 0.000906), 
vds_pair_peak_v=1.8931..1.8944(sigma 0.000696), 
vds_tail_peak_v=0.22959..0.23157(sigma 0.000991), 
sense_vgd_peak_v=1.3308..1.3324(sigma 0.000883), 
sense_vgs_peak_v=1.3307..1.3323(sigma 0.000883), 
gain_db=-7.8704..-7.7616(sigma 0.0554), ft_dbc=-58.735..-48.229(sigma 5.26), 
ft_precal_dbc=-35.535..-27.951(sigma 3.79), im3_dbc=-50.065..-49.861(sigma 
0.104), null_code=33.343..35.262(sigma 0.962), 
code_gap=-0.34342..-0.16756(sigma 0.088)
system ss_cold mismatch: t_release=9.3401e-08, 
t_done=9.9066e-07..9.9069e-07(sigma 1.5e-11), cal_cycles=45, 
d5f=1.6201..1.6201(sigma 5.57e-06), d4f=1.7683e-05..1.9096e-05(sigma 
7.11e-07), d3f=1.838e-05..1.9099e-05(sigma 3.69e-07), 
d2f=1.8434e-05..1.8753e-05(sigma 1.65e-07), d1f=1.8682e-05..1.6201(sigma 
0.935), d0f=1.6201..1.6201(sigma 2.19e-05), code_final=33..35(sigma 1.15), 
i_core=-0.0002808..-0.00027538(sigma 2.8e-06), 
i_pair=-0.0010224..-0.0010039(sigma 9.26e-06), idd_ma=1.2793..1.3032(sigma 
0.012), pair_ma=1.0039..1.0224(sigma 0.00926), peak_p=1.7406..1.7422(sigma 
0.000818), peak_n=1.7393..1.7424(sigma 0.00156), peak_m1=1.7205..1.7217(sigma 
0.000599), peak_m2=1.7193..1.7218(sigma 0.00131), 
peak_m3=0.20519..0.20686(sigma 0.000846), drain_peak_v=1.7406..1.7424(sigma 
0.000895), vds_pair_peak_v=1.7205..1.7218(sigma 0.000668), 
vds_tail_peak_v=0.20519..0.20686(sigma 0.000846), 
sense_vgd_peak_v=1.2204..1.2212(sigma 0.000418), 
sense_vgs_peak_v=1.2206..1.2214(sigma 0.000428), 
gain_db=-7.3745..-7.2408(sigma 0.0669), ft_dbc=-49.637..-40.523(sigma 4.95), 
ft_precal_dbc=-36.096..-28.115(sigma 4.01), im3_dbc=-48.721..-48.484(sigma 
0.119), null_code=33.298..35.333(sigma 1.02), 
code_gap=-0.33323..0.69087(sigma 0.581)
system ss_hot mismatch: t_release=9.3401e-08, 
t_done=9.9065e-07..9.9068e-07(sigma 1.65e-11), cal_cycles=45, 
d5f=1.6201..1.6202(sigma 1.75e-05), d4f=2.9063e-05..3.1781e-05(sigma 
1.47e-06), d3f=2.9937e-05..3.2032e-05(sigma 1.07e-06), 
d2f=3.0971e-05..3.2057e-05(sigma 5.55e-07), d1f=3.3981e-05..1.6202(sigma 
0.935), d0f=2.6997e-05..1.6202(sigma 0.935), code_final=33..35(sigma 1), 
i_core=-0.00029486..-0.00029037(sigma 2.3e-06), 
i_pair=-0.0012272..-0.0012021(sigma 1.27e-05), idd_ma=1.4924..1.5221(sigma 
0.015), pair_ma=1.2021..1.2272(sigma 0.0127), peak_p=1.732..1.7343(sigma 
0.00118), peak_n=1.7307..1.7341(sigma 0.00187), peak_m1=1.6941..1.6954(sigma 
0.000716), peak_m2=1.6929..1.6953(sigma 0.00135), 
peak_m3=0.26675..0.26994(sigma 0.00164), drain_peak_v=1.732..1.7343(sigma 
0.00123), vds_pair_peak_v=1.6941..1.6954(sigma 0.000707), 
vds_tail_peak_v=0.26675..0.26994(sigma 0.00164), 
sense_vgd_peak_v=1.2124..1.2133(sigma 0.000459), 
sense_vgs_peak_v=1.2111..1.2117(sigma 0.000326), 
gain_db=-9.1611..-8.9832(sigma 0.0897), ft_dbc=-46.986..-37.078(sigma 5.21), 
ft_precal_dbc=-34.858..-27.931(sigma 3.49), im3_dbc=-55.259..-54.877(sigma 
0.191), null_code=33.369..35.274(sigma 0.953), 
code_gap=-1.2739..0.75072(sigma 1.01)
system ff_cold mismatch: t_release=9.3401e-08, 
t_done=9.9056e-07..9.9057e-07(sigma 5.2e-12), cal_cycles=45, 
d5f=1.9802..1.9802(sigma 4.58e-06), d4f=1.5952e-05..1.6136e-05(sigma 
9.31e-08), d3f=1.5246e-05..1.8305e-05(sigma 1.65e-06), 
d2f=1.5755e-05..1.9802(sigma 1.14), d1f=1.9434e-05..1.9802(sigma 1.14), 
d0f=1.4383e-05..1.9802(sigma 1.14), code_final=33..36(sigma 1.53), 
i_core=-0.00029766..-0.00029184(sigma 2.94e-06), 
i_pair=-0.0011355..-0.0011224(sigma 6.97e-06), idd_ma=1.4166..1.4332(sigma 
0.0092), pair_ma=1.1224..1.1355(sigma 0.00698), peak_p=2.1249..2.1263(sigma 
0.000684), peak_n=2.1235..2.126(sigma 0.00126), peak_m1=2.1109..2.1121(sigma 
0.000618), peak_m2=2.1096..2.1119(sigma 0.00115), 
peak_m3=0.2186..0.21964(sigma 0.000525), drain_peak_v=2.1249..2.1263(sigma 
0.000684), vds_pair_peak_v=2.1109..2.1121(sigma 0.000616), 
vds_tail_peak_v=0.2186..0.21964(sigma 0.000525), 
sense_vgd_peak_v=1.4653..1.4683(sigma 0.00155), 
sense_vgs_peak_v=1.4653..1.4683(sigma 0.00153), 
gain_db=-4.8698..-4.7801(sigma 0.0468), ft_dbc=-57.845..-39.934(sigma 8.96), 
ft_precal_dbc=-35.1..-27.23(sigma 3.94), im3_dbc=-44.146..-43.967(sigma 
0.0918), null_code=33.349..35.318(sigma 0.989), 
code_gap=-0.34858..0.68248(sigma 0.55)
```

## system_high_supply

signoff sim crossings/macro.toml system --corner ss_hot_1v98 --samples 9, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code found by the search on the extracted macro, less the code that nulls the antenna's 4 GHz line | at least -1, at most 1 | 0.8503 | LSB | ss_hot_1v98 | 0.8503 | 0.8503 | met |
| LO feedthrough after calibration on the extracted macro, fixed-seed mismatch samples | at most -25 | -33.988 | dBc | ss_hot_1v98 sample 8 | -53.627 | -33.988 | met |
| LO feedthrough after calibration on the extracted macro, stretch, fixed-seed mismatch samples | at most -35 | -33.988 | dBc | ss_hot_1v98 sample 8 | -53.627 | -33.988 | missed (stretch) |
| LO feedthrough after calibration on the extracted macro at ss, 1.98 V, 125 C, fixed-seed mismatch samples | at most -25 | -33.988 | dBc | ss_hot_1v98 sample 8 | -53.627 | -33.988 | met |

Each run's figures, from its logs:

| Run | code_final | null_code | code_gap | ft_precal_dbc | ft_dbc |
|---|---|---|---|---|---|
| ss_hot_1v98 nominal | 33 | 32.149703 | 0.850297 | -50.204468 | -39.479008 |
| ss_hot_1v98 sample 1 | 36 | 35.579236 | 0.420764 | -27.933373 | -38.539391 |
| ss_hot_1v98 sample 2 | 33 | 33.613241 | -0.613241 | -34.974322 | -45.620507 |
| ss_hot_1v98 sample 3 | 35 | 34.450364 | 0.549636 | -31.464745 | -39.144072 |
| ss_hot_1v98 sample 4 | 32 | 32.780290 | -0.780290 | -40.699048 | -41.194964 |
| ss_hot_1v98 sample 5 | 26 | 27.158051 | -1.158051 | -21.407468 | -39.619677 |
| ss_hot_1v98 sample 6 | 32 | 32.057017 | -0.057017 | -53.485594 | -53.626741 |
| ss_hot_1v98 sample 7 | 28 | 30.685281 | -2.685281 | -26.957937 | -49.522047 |
| ss_hot_1v98 sample 8 | 33 | 31.213664 | 1.786336 | -42.770036 | -33.987956 |
| ss_hot_1v98 sample 9 | 31 | 31.698766 | -0.698766 | -30.477152 | -35.173239 |

Figures printed by signoff sim:

```
system ss_hot_1v98: t_release=9.3401e-08, t_done=9.9061e-07, cal_cycles=45, 
d5f=1.9802, d4f=2.8054e-05, d3f=2.8068e-05, d2f=2.9439e-05, d1f=3.4731e-05, 
d0f=1.9802, code_final=33, i_core=-0.00030072, i_pair=-0.0013039, 
idd_ma=1.6046, pair_ma=1.3039, peak_p=2.0935, peak_n=2.092, peak_m1=2.0611, 
peak_m2=2.0597, peak_m3=0.26843, drain_peak_v=2.0935, vds_pair_peak_v=2.0611, 
vds_tail_peak_v=0.26843, sense_vgd_peak_v=1.4576, sense_vgs_peak_v=1.456, 
gain_db=-8.8279, ft_dbc=-39.479, ft_precal_dbc=-50.204, im3_dbc=-53.833, 
null_code=32.15, code_gap=0.8503
system ss_hot_1v98 mismatch: t_release=9.3401e-08, 
t_done=9.906e-07..9.9062e-07(sigma 5.92e-12), cal_cycles=45, 
d5f=2.9278e-05..1.9802(sigma 0.99), d4f=2.7073e-05..1.9802(sigma 0.99), 
d3f=2.5966e-05..1.9802(sigma 0.99), d2f=2.5882e-05..1.9803(sigma 0.99), 
d1f=2.5395e-05..1.9803(sigma 0.99), d0f=2.1012e-05..1.9802(sigma 1.04), 
code_final=26..36(sigma 3.15), i_core=-0.00030358..-0.00029564(sigma 
2.91e-06), i_pair=-0.0013465..-0.0012598(sigma 3.12e-05), 
idd_ma=1.5588..1.6493(sigma 0.0328), pair_ma=1.2598..1.3464(sigma 0.0312), 
peak_p=2.0884..2.0979(sigma 0.0033), peak_n=2.0869..2.0977(sigma 0.00388), 
peak_m1=2.0574..2.0642(sigma 0.00231), peak_m2=2.056..2.064(sigma 0.00285), 
peak_m3=0.26258..0.27379(sigma 0.00401), drain_peak_v=2.0884..2.0979(sigma 
0.0034), vds_pair_peak_v=2.0574..2.0642(sigma 0.00241), 
vds_tail_peak_v=0.26258..0.27379(sigma 0.00401), 
sense_vgd_peak_v=1.4545..1.4649(sigma 0.00376), 
sense_vgs_peak_v=1.4532..1.4631(sigma 0.00355), gain_db=-9.1139..-8.566(sigma 
0.199), ft_dbc=-53.627..-33.988(sigma 6.54), 
ft_precal_dbc=-53.486..-21.407(sigma 9.77), im3_dbc=-54.185..-53.456(sigma 
0.315), null_code=27.158..35.579(sigma 2.44), code_gap=-2.6853..1.7863(sigma 
1.25)
```

## recal

signoff sim crossings/macro.toml recal --corner tt,ss_cold,ss_hot,ff_cold --samples 0, exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Feedthrough after a recalibration on the extracted macro, 12 mV input offset, restored mid-code before it | at most -35 | -42.955 | dBc | ss_cold | -52.2 | -42.955 | met |

Figures printed by signoff sim:

```
recal tt: t_request=2.434e-07, t_done=1.2506e-06, recal_cycles=51, 
d5h=1.7999, d4h=-1.2338e-05, d3h=-9.4553e-06, d2h=-9.3055e-06, 
d1h=-9.3749e-06, d0h=-1.1183e-05, code_held=32, code_final=50, 
ft_held_dbc=-12.988, ft_recal_dbc=-52.2, gain_db=-7.5595, im3_dbc=-50.456
recal ss_cold: t_request=2.434e-07, t_done=1.2507e-06, recal_cycles=51, 
d5h=1.62, d4h=8.6831e-06, d3h=1.0267e-05, d2h=1.0675e-05, d1h=1.1057e-05, 
d0h=1.0671e-05, code_held=32, code_final=51, ft_held_dbc=-13.127, 
ft_recal_dbc=-42.955, gain_db=-7.0291, im3_dbc=-49.122
recal ss_hot: t_request=2.434e-07, t_done=1.2507e-06, recal_cycles=51, 
d5h=1.62, d4h=-1.5583e-06, d3h=-6.2665e-07, d2h=-3.7775e-07, d1h=-1.7652e-07, 
d0h=-4.4399e-07, code_held=32, code_final=50, ft_held_dbc=-13.267, 
ft_recal_dbc=-46.096, gain_db=-8.8383, im3_dbc=-55.439
recal ff_cold: t_request=2.434e-07, t_done=1.2506e-06, recal_cycles=51, 
d5h=1.9799, d4h=-1.2301e-05, d3h=-8.7463e-06, d2h=-8.5017e-06, 
d1h=-8.2745e-06, d0h=-9.7409e-06, code_held=32, code_final=51, 
ft_held_dbc=-12.418, ft_recal_dbc=-45.546, gain_db=-4.4733, im3_dbc=-44.701
```

