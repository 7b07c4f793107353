* ----------------------------------------------------------------------------
* preamp.spice      Auto-zeroed PMOS-input sense preamplifier
* ----------------------------------------------------------------------------

.subckt preamp sp sn az en op on nb vdd vss

* ============================================================================
* Phase generation
* ============================================================================

* hold switches open two gate delays after az falls, plates leave vr after
* four, and the inputs connect only once both have opened (bottom-plate
* sampling, break before make)
xia1 azb1  az    vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xia2 azb1  az    vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib1 hold  azb1  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib2 hold  azb1  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xic1 azb3  hold  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xic2 azb3  hold  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xid1 park  azb3  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xid2 park  azb3  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* amplify = nor(az, park)
xie1 amp   az    vss   vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xie2 amp   park  vss   vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xie3 norm  az    vdd   vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
xie4 amp   park  norm  vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ============================================================================
* Gain stage
* ============================================================================

* enable
xin1 enb   en    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin2 enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xme  top   enb   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=8    ad=2.32 as=2.32 pd=16.58 ps=16.58

* The tail gate is the output common mode, so the tail holds it one tail
* gate-source drop below vdd. At five times the pair's current density the
* tail keeps about 0.16 V and the loads 0.26 V at ss_cold.
xmt  tail  cm    top   vdd  sky130_fd_pr__pfet_01v8 l=0.5  w=8    ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair near weak inversion for gm/Id near 15, its offset is stored
xmip on    gp    tail  tail sky130_fd_pr__pfet_01v8 l=0.5  w=20   ad=5.8  as=5.8  pd=40.58 ps=40.58
xmin op    gn    tail  tail sky130_fd_pr__pfet_01v8 l=0.5  w=20   ad=5.8  as=5.8  pd=40.58 ps=40.58

* loads, 12.5 uA each mirrored from nb
xmlp on    nb    vss   vss  sky130_fd_pr__nfet_01v8 l=4    w=10   ad=2.9  as=2.9  pd=20.58 ps=20.58
xmln op    nb    vss   vss  sky130_fd_pr__nfet_01v8 l=4    w=10   ad=2.9  as=2.9  pd=20.58 ps=20.58

* common-mode sense, 300 kohm a side sets the loop gain near 40
xrcp op    cm    vss sky130_fd_pr__res_high_po w=0.35 l=300
xrcn on    cm    vss sky130_fd_pr__res_high_po w=0.35 l=300

* ============================================================================
* Offset storage
* ============================================================================

* 1 pF a side keeps kT/C near 64 uV
xcsp platep gp   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsn platen gn   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* hold switches close each gate onto its own drain while az is high
xmhp gp    hold  on    vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmhn gn    hold  op    vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* plates sit on vr while auto-zeroing, then move to the inputs
xmvp platep park vr    vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmvn platen park vr    vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsp platep amp  sp    vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsn platen amp  sn    vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* vr follows the input common mode through 500 kohm a side, so the plates
* take no common-mode step when they move to sp and sn
xrvp sp    vr    vss sky130_fd_pr__res_high_po w=0.35 l=501
xrvn sn    vr    vss sky130_fd_pr__res_high_po w=0.35 l=501

* ============================================================================
* Wire loads
* ============================================================================

cwop   op     vss 10f
cwon   on     vss 10f
cwgp   gp     vss 5f
cwgn   gn     vss 5f
cwpp   platep vss 30f
cwpn   platen vss 30f
cwtail tail   vss 5f
cwcm   cm     vss 5f

.ends preamp
