decide: preamp and comparator decisions from a sense-like source
* ----------------------------------------------------------------------------
* decide.sp      Preamp and comparator decisions about one LSB
* ----------------------------------------------------------------------------

.include ../circuits/preamp.spice

.param tramp = 10n

* ============================================================================
* Supply and bias
* ============================================================================

vdd   vdd   0  pwl(0 0 {tramp} {vdd})

* bench reference in place of the bias cell, 1.25 uA/um at L = 4
vref  vref  0  pwl(0 0 {tramp} {vdd})
iref  vref  nb 2.5u
xnb   nb    nb 0 0 sky130_fd_pr__nfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Sense-like source
* ============================================================================

* The preamp inputs are driven directly, so d = v(sp) - v(sn) here is the
* sense's sn - sp of the top level. d > 0 is a code below balance, and q must
* then go high to raise the code.
*
* Slots as the search runs them from 130 ns, one each:
*   d (mV)            +0.35  -0.35  +5  -0.35  -5  +0.35  +5
*   common mode (mV)  +3     -3     +3  +3     -3  +3     -3
*   q                 high   low    high low   low high   high
* The common-mode shift comes with az falling, as the sense filter moves
* between auto-zero and amplify. az stays low after the last strobe, so that
* slot also gives the settled preamp output.
vsp   fsp  0  pwl(
+ 0n 0.5  130.4n 0.5  130.5n 0.500175  230.4n 0.500175
+ 230.5n 0.503175  270.4n 0.503175  270.5n 0.499825  370.4n 0.499825
+ 370.5n 0.496825  410.4n 0.496825  410.5n 0.5025  510.4n 0.5025
+ 510.5n 0.5055  550.4n 0.5055  550.5n 0.499825  650.4n 0.499825
+ 650.5n 0.502825  690.4n 0.502825  690.5n 0.4975  790.4n 0.4975
+ 790.5n 0.4945  830.4n 0.4945  830.5n 0.500175  930.4n 0.500175
+ 930.5n 0.503175  970.4n 0.503175  970.5n 0.5025  1070.4n 0.5025
+ 1070.5n 0.4995 )
vsn   fsn  0  pwl(
+ 0n 0.5  130.4n 0.5  130.5n 0.499825  230.4n 0.499825
+ 230.5n 0.502825  270.4n 0.502825  270.5n 0.500175  370.4n 0.500175
+ 370.5n 0.497175  410.4n 0.497175  410.5n 0.4975  510.4n 0.4975
+ 510.5n 0.5005  550.4n 0.5005  550.5n 0.500175  650.4n 0.500175
+ 650.5n 0.503175  690.4n 0.503175  690.5n 0.5025  790.4n 0.5025
+ 790.5n 0.4995  830.4n 0.4995  830.5n 0.499825  930.4n 0.499825
+ 930.5n 0.502825  970.4n 0.502825  970.5n 0.4975  1070.4n 0.4975
+ 1070.5n 0.4945 )

* filter impedance of the sense cell, 4 kohm into 0.5 pF
xrfp  fsp  sp  0 sky130_fd_pr__res_high_po w=1 l=11
xrfn  fsn  sn  0 sky130_fd_pr__res_high_po w=1 l=11
xcfp  sp   0   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcfn  sn   0   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwsp  sp   0   10f
cwsn  sn   0   10f

* ============================================================================
* Search outputs
* ============================================================================

* az high in cycles 0 to 4, strobe high in cycle 6, 50 MHz
vaz   azs  0  pwl(
+ 0 {vdd}  230.4n {vdd}  230.5n 0  270.4n 0
+ 270.5n {vdd}  370.4n {vdd}  370.5n 0  410.4n 0
+ 410.5n {vdd}  510.4n {vdd}  510.5n 0  550.4n 0
+ 550.5n {vdd}  650.4n {vdd}  650.5n 0  690.4n 0
+ 690.5n {vdd}  790.4n {vdd}  790.5n 0  830.4n 0
+ 830.5n {vdd}  930.4n {vdd}  930.5n 0  970.4n 0
+ 970.5n {vdd}  1070.4n {vdd}  1070.5n 0 )
vst   sts  0  pulse(0 {vdd} 250.4n 100p 100p 19.9n 140n)
vse   ses  0  pwl(0 0 {tramp} {vdd})

raz   azs  azr  50
rst   sts  str  50
rse   ses  ser  50

* kit buffers, as at the outputs of the synthesised search
xbaz  azr  0  0  vdd  vdd  az      sky130_fd_sc_hd__buf_2
xbst  str  0  0  vdd  vdd  strobe  sky130_fd_sc_hd__buf_2
xbse  ser  0  0  vdd  vdd  en      sky130_fd_sc_hd__buf_2

* wire loads
cwaz  az      0  10f
cwst  strobe  0  10f
cwse  en      0  10f
cwq   q       0  5f

* ============================================================================
* Preamp and comparator
* ============================================================================

xpre  sp sn az en op on nb vdd 0 preamp
xcmp  op on strobe q vdd 0 comparator

* ============================================================================
* Run
* ============================================================================

.options num_threads=1
.tran 20p 1200n
.save v(vdd) v(q) v(op) v(on) v(sp) v(sn)

.control
run

* decisions, read 1.4 ns before the clock edge that takes them and again at
* the end of the following cycle
let half = v(vdd)[length(time)-1]/2
meas tran q1  find v(q) at=269n
meas tran q2  find v(q) at=409n
meas tran q3  find v(q) at=549n
meas tran q4  find v(q) at=689n
meas tran q5  find v(q) at=829n
meas tran q6  find v(q) at=969n
meas tran q7  find v(q) at=1109n
meas tran h1  find v(q) at=289n
meas tran h2  find v(q) at=429n
meas tran h3  find v(q) at=569n
meas tran h4  find v(q) at=709n
meas tran h5  find v(q) at=849n
meas tran h6  find v(q) at=989n
meas tran h7  find v(q) at=1129n
let wrong_take = (q1 lt half) + (q2 gt half) + (q3 lt half) + (q4 gt half) + (q5 gt half) + (q6 lt half) + (q7 lt half)
let wrong_hold = (h1 lt half) + (h2 gt half) + (h3 lt half) + (h4 gt half) + (h5 gt half) + (h6 lt half) + (h7 lt half)
let decide_wrong = wrong_take + wrong_hold
echo "decide_wrong = $&decide_wrong"

* preamp output at each strobe, just before the comparator fires
let diff = 1000*(v(op) - v(on))
let cm   = (v(op) + v(on))/2
meas tran diff1_mv find diff at=250.4n
meas tran diff2_mv find diff at=390.4n
meas tran diff3_mv find diff at=530.4n
meas tran diff4_mv find diff at=670.4n
meas tran diff5_mv find diff at=810.4n
meas tran diff6_mv find diff at=950.4n
meas tran diff7_mv find diff at=1090.4n
meas tran cm1_v find cm at=250.4n
meas tran cm2_v find cm at=390.4n
meas tran cm3_v find cm at=530.4n
meas tran cm4_v find cm at=670.4n
meas tran cm5_v find cm at=810.4n
meas tran cm6_v find cm at=950.4n
meas tran cm7_v find cm at=1090.4n

* Settling of the amplify cycle: the last slot's difference at its strobe
* against the same output 85 ns later, after the comparator's kickback has
* gone. The gain is taken on the sense difference at the strobe.
let sense = 1000*(v(sp) - v(sn))
meas tran diff7_final_mv find diff at=1195n
meas tran sense7_mv find sense at=1090.4n
let settled = diff7_mv/diff7_final_mv
let gain_strobe = diff7_mv/sense7_mv
echo "decide_settled = $&settled"
echo "decide_gain_strobe = $&gain_strobe"
.endc

.end
