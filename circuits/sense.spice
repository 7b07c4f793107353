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
xrtop3 vt3  ntop vss sky130_fd_pr__res_high_po w=1 l=4.75
xrbot0 vref vb1  vss sky130_fd_pr__res_high_po w=1 l=4.4
xrbot1 vb1  nref vss sky130_fd_pr__res_high_po w=1 l=4.4

* Both legs are cut by en, so the divider draws nothing after calibration
* and the hold divider below sets vref. 4 um is about 210 ohm at the foot
* and 400 ohm at vref, where the gate drive is vdd less vref. The last
* upper piece is 1.25 um short to make up for it at tt.
xmtop ntop en   vref vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
xmref nref en   vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* holds vref against the drains' 4 GHz common mode
xcref vref vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ============================================================================
* Off-state hold
* ============================================================================

* With en low the main divider is open, and the drain swing would ride on
* top of a floating vref against a switch gate at 0 V. These 24 equal strips
* (about 360 kohm, 5 uA at tt) hold vref near 0.5 V instead. Their ratio of
* 7 in 24 is the main divider's with both switches at tt (0.291), so vref
* moves by about 1 mV at tt and at most 7 mV (ss_cold) when en rises. Drawn
* below the filter MIMs' plate.
xrht0  vdd  ht1  vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht1  ht1  ht2  vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht2  ht2  ht3  vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht3  ht3  ht4  vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht4  ht4  ht5  vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht5  ht5  ht6  vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht6  ht6  ht7  vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht7  ht7  ht8  vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht8  ht8  ht9  vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht9  ht9  ht10 vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht10 ht10 ht11 vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht11 ht11 ht12 vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht12 ht12 ht13 vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht13 ht13 ht14 vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht14 ht14 ht15 vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht15 ht15 ht16 vss sky130_fd_pr__res_high_po w=0.35 l=14
xrht16 ht16 vref vss sky130_fd_pr__res_high_po w=0.35 l=14
xrhb0  vref hb1  vss sky130_fd_pr__res_high_po w=0.35 l=14
xrhb1  hb1  hb2  vss sky130_fd_pr__res_high_po w=0.35 l=14
xrhb2  hb2  hb3  vss sky130_fd_pr__res_high_po w=0.35 l=14
xrhb3  hb3  hb4  vss sky130_fd_pr__res_high_po w=0.35 l=14
xrhb4  hb4  hb5  vss sky130_fd_pr__res_high_po w=0.35 l=14
xrhb5  hb5  hb6  vss sky130_fd_pr__res_high_po w=0.35 l=14
xrhb6  hb6  vss  vss sky130_fd_pr__res_high_po w=0.35 l=14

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
xmlp xp lo mp       vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.52 pd=4.58 ps=2.52
xmln xn lo mn       vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.52 pd=4.58 ps=2.52

* static enable, with the filter inputs behind it
xmep mp en filter_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.52 as=0.66 pd=2.52 ps=4.66
xmen mn en filter_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.52 as=0.66 pd=2.52 ps=4.66

* ============================================================================
* Filter
* ============================================================================

* 4 kohm and 0.5 pF, in series with the bias resistor at half duty, settle
* differentially with about 8 ns at tt
xrfp filter_p sp  vss sky130_fd_pr__res_high_po w=1 l=11
xrfn filter_n sn  vss sky130_fd_pr__res_high_po w=1 l=11
xcfp sp       vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcfn sn       vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.ends sense
