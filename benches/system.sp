* system: supply ramp, reset, calibration through d_cosim, then the tone
* ----------------------------------------------------------------------------
* system.sp      Whole circuit calibrates, then upconverts
* ----------------------------------------------------------------------------

.include package.spice
.include ../circuits/caeltone.spice

.param fbb     = 500e6
.param flo     = 4e9
.param abb     = 45.6m
.param tramp   = 10n
.param trel    = 93.3n
.param ttone   = 1000n
.param tnull   = 1040n
.param tstop   = 1120n

* ============================================================================
* Supplies and references
* ============================================================================

vdd  vdd  0 pwl(0 0 {tramp} {vdd})
vpkg vpkg 0 pwl(0 0 {tramp} {vdd})
iref 0 iref 20u
rref iref 0 1meg

* ============================================================================
* Clock, reset and LO
* ============================================================================

* 50 MHz, first rising edge at 10 ns
vclk clks 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk clks clk 50
cclk clk  0   20f

* released between clock edges
vrst rsts 0 pwl(0 0 {trel} 0 {trel+0.2n} {vdd})
rrst rsts rst_n 50
crst rst_n 0    20f

vlo  los 0 pulse(0 {vdd} 0 25p 25p {0.5/flo-25p} {1/flo})
rlo  los lo 50

* ============================================================================
* Baseband
* ============================================================================

* idle at vcm through calibration, then the tone from ttone
vtone tone 0 sin(0 {abb} {fbb} {ttone})
bbp   bbps 0 v = v(vcm) + v(tone)
bbn   bbns 0 v = v(vcm) - v(tone)
rbp  bbps bbp 50
rbn  bbns bbn 50

* ============================================================================
* Search
* ============================================================================

atolog  [clk rst_n cmp 0 0 0 0 0 0 0 0]
+       [clk_l rst_n_l cmp_l recal_l load_l c5_l c4_l c3_l c2_l c1_l c0_l]  to_logic
alogic  [clk_l rst_n_l cmp_l recal_l load_l c5_l c4_l c3_l c2_l c1_l c0_l]
+       [d5_l d4_l d3_l d2_l d1_l d0_l sense_en_l az_l strobe_l done_l]
+       cal_logic
adrive  [d5_l d4_l d3_l d2_l d1_l d0_l sense_en_l az_l strobe_l done_l]
+       [d5_r d4_r d3_r d2_r d1_r d0_r sense_en_r az_r strobe_r done_r]
+       to_analog

.model to_logic   adc_bridge  in_low={vdd/2} in_high={vdd/2}
+                             rise_delay=10p fall_delay=10p
.model cal_logic  d_cosim     simulation="$ROOT/build/cosim/cal_search.so"
+                             delay=300p
.model to_analog  dac_bridge  out_low=0 out_high={vdd} out_undef={vdd/2}
+                             input_load=1f t_rise=100p t_fall=100p

* After the window of the figures the code lines leave the search and read
* 32 from tnull, then 40 from tnull + 40 ns, the tone still running. The
* post script finds the code that nulls the antenna's 4 GHz line from the
* two, and how far the search ended from it.
vheld held  0 pwl(0 0 {tnull} 0 {tnull+0.2n} 1)
vhigh high  0 pwl(0 0 {tnull+40n} 0 {tnull+40.2n} 1)
bsd5  d5_s  0 v = v(d5_r)*(1 - v(held)) + {vdd}*v(held)
bsd4  d4_s  0 v = v(d4_r)*(1 - v(held))
bsd3  d3_s  0 v = v(d3_r)*(1 - v(held)) + {vdd}*v(high)
bsd2  d2_s  0 v = v(d2_r)*(1 - v(held))
bsd1  d1_s  0 v = v(d1_r)*(1 - v(held))
bsd0  d0_s  0 v = v(d0_r)*(1 - v(held))

* output drivers
xbd5  d5_s        0  0  vdd  vdd  d5        sky130_fd_sc_hd__buf_2
xbd4  d4_s        0  0  vdd  vdd  d4        sky130_fd_sc_hd__buf_2
xbd3  d3_s        0  0  vdd  vdd  d3        sky130_fd_sc_hd__buf_2
xbd2  d2_s        0  0  vdd  vdd  d2        sky130_fd_sc_hd__buf_2
xbd1  d1_s        0  0  vdd  vdd  d1        sky130_fd_sc_hd__buf_2
xbd0  d0_s        0  0  vdd  vdd  d0        sky130_fd_sc_hd__buf_2
xbse  sense_en_r  0  0  vdd  vdd  sense_en  sky130_fd_sc_hd__buf_2
xbaz  az_r        0  0  vdd  vdd  az        sky130_fd_sc_hd__buf_2
xbst  strobe_r    0  0  vdd  vdd  strobe    sky130_fd_sc_hd__buf_2
xbdn  done_r      0  0  vdd  vdd  done      sky130_fd_sc_hd__buf_2

* wire loads
cwd5  d5        0  10f
cwd4  d4        0  10f
cwd3  d3        0  10f
cwd2  d2        0  10f
cwd1  d1        0  10f
cwd0  d0        0  10f
cwse  sense_en  0  10f
cwaz  az        0  10f
cwst  strobe    0  10f
cwdn  done      0  10f
cwcm  cmp       0  5f

* ============================================================================
* Device and package
* ============================================================================

xdut vdd 0 lo bbp bbn outp outn iref vcm d5 d4 d3 d2 d1 d0
+ sense_en az strobe cmp caeltone

xpadp outp pad
xpadn outn pad
xchp  vpkg outp bondwire
xchn  vpkg outn bondwire
xwp   outp antp bondwire
xwn   outn antn bondwire
xant  antp antn antenna

* ============================================================================
* Run
* ============================================================================

.options num_threads=1
* KLU in place of Sparse 1.3, same figures, a tenth faster
.options klu
* Steps of at most 10 ps. Against 5 ps the upconvert figures at tt moved by
* 0.02 dB (gain) and 0.3 dB (LO+3fbb), and the run took a third less time.
.tran 0.5p {tstop} 0 10p
.save v(vdd) v(antp) v(antn) v(xdut.gp) v(xdut.gn) i(vdd) i(vpkg) v(outp) v(outn)
+ v(clk) v(rst_n) v(done) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(cmp)
+ v(xdut.xmixer.tail)

.control
set filetype=binary
* The d_cosim and bridge devices make ngspice cut trtol from 7 to 1 for the
* whole circuit. It is set back to 7, the tolerance of every other testbench
* here, which takes a quarter fewer steps.
set xtrtol=7
save v(lo) v(sense_en) v(xdut.xsense.xp) v(xdut.xsense.xn)
save v(xdut.xsense.mp) v(xdut.xsense.mn) v(xdut.xsense.filter_p) v(xdut.xsense.filter_n)
run

* spectra and code for the post script
let samples  = length(time)
let vfinal   = v(vdd)[samples-1]
let half     = vfinal/2
let vant  = v(antp) - v(antn)
let vgate = v(xdut.gp) - v(xdut.gn)
let code  = (32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0))/vfinal
write system.raw vant vgate code

* calibration
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done    when v(done)=$&half  rise=1
let clk_high = v(clk) gt half
let clk_up   = clk_high[1,samples-1] - clk_high[0,samples-2]
let edge_t   = time[1,samples-1]
let counted  = (clk_up gt 0.5) and (edge_t gt t_release) and (edge_t lt t_done)
let cal_cycles = floor(mean(counted) * length(counted) + 0.5)
echo "cal_cycles = $&cal_cycles"

meas tran d5f find v(d5) at=1030n
meas tran d4f find v(d4) at=1030n
meas tran d3f find v(d3) at=1030n
meas tran d2f find v(d2) at=1030n
meas tran d1f find v(d1) at=1030n
meas tran d0f find v(d0) at=1030n
let code_final = floor((32*d5f + 16*d4f + 8*d3f + 4*d2f + 2*d1f + d0f)/vfinal + 0.5)
echo "code_final = $&code_final"

* supply after calibration, LO source excluded
meas tran i_core avg i(vdd)  from=1020n to=1040n
meas tran i_pair avg i(vpkg) from=1020n to=1040n
let idd_ma  = -1000*(i_core + i_pair)
let pair_ma = -1000*i_pair
echo "idd_ma = $&idd_ma"
echo "pair_ma = $&pair_ma"

* peak drain-source voltages of the pair and the tail switch, tone running
let vds_m1 = v(outp) - v(xdut.xmixer.tail)
let vds_m2 = v(outn) - v(xdut.xmixer.tail)
meas tran peak_p  max v(outp) from=1020n to=1040n
meas tran peak_n  max v(outn) from=1020n to=1040n
meas tran peak_m1 max vds_m1  from=1020n to=1040n
meas tran peak_m2 max vds_m2  from=1020n to=1040n
meas tran peak_m3 max v(xdut.xmixer.tail) from=1020n to=1040n
let drain_peak_v = (peak_p gt peak_n)*peak_p + (peak_p le peak_n)*peak_n
let vds_pair_v   = (peak_m1 gt peak_m2)*peak_m1 + (peak_m1 le peak_m2)*peak_m2
echo "drain_peak_v = $&drain_peak_v"
echo "vds_pair_peak_v = $&vds_pair_v"
echo "vds_tail_peak_v = $&peak_m3"

* sense switches with the sense path off, from the gate to the side that
* faces the coupling MIM (drain) and to the side that faces the filter
let gd_lp = abs(v(lo) - v(xdut.xsense.xp))
let gd_ln = abs(v(lo) - v(xdut.xsense.xn))
let gd_ep = abs(v(sense_en) - v(xdut.xsense.mp))
let gd_en = abs(v(sense_en) - v(xdut.xsense.mn))
let gs_lp = abs(v(lo) - v(xdut.xsense.mp))
let gs_ln = abs(v(lo) - v(xdut.xsense.mn))
let gs_ep = abs(v(sense_en) - v(xdut.xsense.filter_p))
let gs_en = abs(v(sense_en) - v(xdut.xsense.filter_n))
let gd_l  = (gd_lp + gd_ln + abs(gd_lp - gd_ln))/2
let gd_e  = (gd_ep + gd_en + abs(gd_ep - gd_en))/2
let gs_l  = (gs_lp + gs_ln + abs(gs_lp - gs_ln))/2
let gs_e  = (gs_ep + gs_en + abs(gs_ep - gs_en))/2
let gd_all = (gd_l + gd_e + abs(gd_l - gd_e))/2
let gs_all = (gs_l + gs_e + abs(gs_l - gs_e))/2
meas tran sense_vgd_peak_v max gd_all from=1020n to=1040n
meas tran sense_vgs_peak_v max gs_all from=1020n to=1040n
.endc
.end
