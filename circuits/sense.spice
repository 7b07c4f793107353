* ----------------------------------------------------------------------------
* sense.spice      LO-synchronous passive sense mixer and filter
* ----------------------------------------------------------------------------

.subckt sense outp outn lo en sp sn vdd vss

* ============================================================================
* Switch-side bias
* ============================================================================

* Divider near 0.5 V with a 2.6 kohm Thevenin resistance, about 140 uA at tt
* while en is high. The filter and coupling nodes charge from vref at
* start-up, and 10 kohm held vref off for 400 ns at ss_cold. Drawn in pieces,
* each with its own heads.
xrtop0 vdd  vt1  vss sky130_fd_pr__res_high_po w=1 l=6
xrtop1 vt1  vt2  vss sky130_fd_pr__res_high_po w=1 l=6
xrtop2 vt2  vt3  vss sky130_fd_pr__res_high_po w=1 l=6
xrtop3 vt3  vref vss sky130_fd_pr__res_high_po w=1 l=6
xrbot0 vref vb1  vss sky130_fd_pr__res_high_po w=1 l=4.4
xrbot1 vb1  nref vss sky130_fd_pr__res_high_po w=1 l=4.4

* cut by en, so it draws nothing after calibration
* 4 um is about 210 ohm, 6% of the lower leg, and vref moves by a few mV
* with it over the corners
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

* Gates hang on lo itself, since any gating delay turns the sense phase.
* 2 um halves the switch resistance that the start-up charge goes through.
xmlp xp lo mp vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.52 pd=4.58 ps=2.52
xmln xn lo mn vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.52 pd=4.58 ps=2.52

* static enable
xmep mp en ep vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.52 as=0.66 pd=2.52 ps=4.66
xmen mn en en_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.52 as=0.66 pd=2.52 ps=4.66

* ============================================================================
* Filter
* ============================================================================

* 4 kohm and 0.5 pF, in series with the bias resistor at half duty, settle
* differentially with about 8 ns at tt
xrfp ep   sp vss sky130_fd_pr__res_high_po w=1 l=11
xrfn en_n sn vss sky130_fd_pr__res_high_po w=1 l=11
xcfp sp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcfn sn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.ends sense
