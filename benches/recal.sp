* recal: restored code held against an input offset, then recalibrated
* ----------------------------------------------------------------------------
* recal.sp      Feedthrough with a restored code and after a recalibration
* ----------------------------------------------------------------------------

.include package.spice
.include ../circuits/caeltone.spice

.param fbb     = 500e6
.param flo     = 4e9
.param abb     = 45.6m
.param tramp   = 10n
.param trel    = 93.3n

* restored code, input offset at bbp, and load low for a power-up search
.param code_in = 32
.param offset  = 12m
.param load    = 1

* With load low the power-up search ends near 990 ns instead of 150 ns, so
* everything after it moves by 44 clock cycles.
.param tshift  = {(1 - load) * 880e-9}
.param theld   = {200e-9 + tshift}
.param tquiet  = {theld + 40e-9}
.param treq    = {theld + 43.3e-9}
.param tagain  = {theld + 1060e-9}
.param tstop   = {tagain + 40e-9}

.param bit5    = {floor(code_in / 32)}
.param bit4    = {floor(code_in / 16) - 2 * floor(code_in / 32)}
.param bit3    = {floor(code_in / 8)  - 2 * floor(code_in / 16)}
.param bit2    = {floor(code_in / 4)  - 2 * floor(code_in / 8)}
.param bit1    = {floor(code_in / 2)  - 2 * floor(code_in / 4)}
.param bit0    = {code_in             - 2 * floor(code_in / 2)}

* ============================================================================
* Supplies and references
* ============================================================================

vdd  vdd  0 pwl(0 0 {tramp} {vdd})
vpkg vpkg 0 pwl(0 0 {tramp} {vdd})
iref 0 iref 20u
rref iref 0 1meg

* ============================================================================
* Clock, reset, host inputs and LO
* ============================================================================

* 50 MHz, first rising edge at 10 ns
vclk clks 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk clks clk 50
cclk clk  0   20f

* released between clock edges
vrst rsts 0 pwl(0 0 {trel} 0 {trel+0.2n} {vdd})
rrst rsts rst_n 50
crst rst_n 0    20f

* request between clock edges, after the first tone burst
vrecal recal 0 pwl(0 0 {treq} 0 {treq+0.2n} {vdd})
vload  load  0 {load*vdd}
vc5    c5    0 {bit5*vdd}
vc4    c4    0 {bit4*vdd}
vc3    c3    0 {bit3*vdd}
vc2    c2    0 {bit2*vdd}
vc1    c1    0 {bit1*vdd}
vc0    c0    0 {bit0*vdd}

vlo  los 0 pulse(0 {vdd} 0 25p 25p {0.5/flo-25p} {1/flo})
rlo  los lo 50

* ============================================================================
* Baseband
* ============================================================================

* Two 40 ns tone bursts, with the code held and after the recalibration,
* idle at vcm otherwise. Each starts and stops on a zero of the tone.
vtone tone  0 sin(0 {abb} {fbb} {theld})
vburst burst 0 pwl(0 0 {theld} 0 {theld+1p} 1 {tquiet} 1 {tquiet+1p} 0
+                  {tagain} 0 {tagain+1p} 1)
bbp   bbps 0 v = v(vcm) + v(tone)*v(burst)
bbn   bbns 0 v = v(vcm) - v(tone)*v(burst)

* residual offset of the baseband driver, in series with bbp
voff  bbpo bbps {offset}
rbp   bbpo bbp 50
rbn   bbns bbn 50

* ============================================================================
* Search
* ============================================================================

atolog  [clk rst_n cmp recal load c5 c4 c3 c2 c1 c0]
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

* output drivers
xbd5  d5_r        0  0  vdd  vdd  d5        sky130_fd_sc_hd__buf_2
xbd4  d4_r        0  0  vdd  vdd  d4        sky130_fd_sc_hd__buf_2
xbd3  d3_r        0  0  vdd  vdd  d3        sky130_fd_sc_hd__buf_2
xbd2  d2_r        0  0  vdd  vdd  d2        sky130_fd_sc_hd__buf_2
xbd1  d1_r        0  0  vdd  vdd  d1        sky130_fd_sc_hd__buf_2
xbd0  d0_r        0  0  vdd  vdd  d0        sky130_fd_sc_hd__buf_2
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
* 10 ps maximum step, as in the system bench
.tran 0.5p {tstop} 0 10p
.save v(vdd) v(antp) v(antn) v(xdut.gp) v(xdut.gn) v(burst)
+ v(clk) v(recal) v(done) v(sense_en) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

.control
set filetype=binary
* The d_cosim and bridge devices make ngspice cut trtol from 7 to 1 for the
* whole circuit. It is set back to 7, the tolerance of every other testbench
* here, which takes a quarter fewer steps.
set xtrtol=7
run

* spectra for the post script, bursts to find its windows
let vant  = v(antp) - v(antn)
let vgate = v(xdut.gp) - v(xdut.gn)
let tone_on = v(burst)
write recal.raw vant vgate tone_on

* cycles from the request edge to done, which rises the second time
let samples = length(time)
let vfinal  = v(vdd)[samples-1]
let half    = vfinal/2
meas tran t_request when v(recal)=$&half rise=1
meas tran t_done    when v(done)=$&half  rise=2
let clk_high = v(clk) gt half
let clk_up   = clk_high[1,samples-1] - clk_high[0,samples-2]
let edge_t   = time[1,samples-1]
let counted  = (clk_up gt 0.5) and (edge_t gt t_request) and (edge_t lt t_done)
let recal_cycles = floor(mean(counted) * length(counted) + 0.5)
echo "recal_cycles = $&recal_cycles"

* code held up to the request, and the code after the recalibration
meas tran d5h find v(d5) when v(recal)=$&half rise=1
meas tran d4h find v(d4) when v(recal)=$&half rise=1
meas tran d3h find v(d3) when v(recal)=$&half rise=1
meas tran d2h find v(d2) when v(recal)=$&half rise=1
meas tran d1h find v(d1) when v(recal)=$&half rise=1
meas tran d0h find v(d0) when v(recal)=$&half rise=1
let code_held = floor((32*d5h + 16*d4h + 8*d3h + 4*d2h + 2*d1h + d0h)/vfinal + 0.5)
echo "code_held = $&code_held"

let last = samples - 1
let weighted = 32*v(d5)[last] + 16*v(d4)[last] + 8*v(d3)[last] + 4*v(d2)[last] + 2*v(d1)[last] + v(d0)[last]
let code_final = floor(weighted/vfinal + 0.5)
echo "code_final = $&code_final"
.endc
.end
