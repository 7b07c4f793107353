* ----------------------------------------------------------------------------
* sense.spice      LO-synchronous passive sense mixer and filter
* ----------------------------------------------------------------------------

.subckt sense outp outn lo en sp sn vdd vss

* ============================================================================
* Switch-side bias
* ============================================================================

* divider near 0.5 V with a 10 kohm Thevenin resistance, 36 uA at tt
* The filter caps charge from vref through the bias and filter resistors, so
* the divider is kept low to settle the common mode soon after the supply.
xrtop vdd  vref vss sky130_fd_pr__res_high_po w=1 l=109.5
xrbot vref nref vss sky130_fd_pr__res_high_po w=1 l=40.8

* cut by en, so it draws nothing after calibration
* 4 um is about 210 ohm, a 1% share of the lower leg
xmref nref en   vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* holds vref against the drains' 4 GHz common mode
xcref vref vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ============================================================================
* Coupling and bias
* ============================================================================

* 50 fF is 800 ohm at 4 GHz against the 4 kohm bias, and adds little to the drain
xccp outp xp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn outn xn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* the filter charges through these, so they are kept at 4 kohm
xrbp vref xp vss sky130_fd_pr__res_high_po w=1 l=11
xrbn vref xn vss sky130_fd_pr__res_high_po w=1 l=11

* ============================================================================
* Switches
* ============================================================================

* gates hang on lo itself, since any gating delay turns the sense phase
xmlp xp lo mp vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln xn lo mn vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* static enable
xmep mp en ep vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen mn en en_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* Filter
* ============================================================================

* 4 kohm and 0.5 pF, in series with the bias resistor at half duty, settle
* differentially with about 8 ns at tt
xrfp ep   sp vss sky130_fd_pr__res_high_po w=1 l=11
xrfn en_n sn vss sky130_fd_pr__res_high_po w=1 l=11
xcfp sp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcfn sn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* wire loads
cwref vref vss 10f
cwxp xp vss 5f
cwxn xn vss 5f
cwsp sp vss 10f
cwsn sn vss 10f

.ends sense
