* ----------------------------------------------------------------------------
* preamp.spice      Auto-zeroed PMOS-input sense preamplifier
* ----------------------------------------------------------------------------

.subckt preamp_core sp sn az en op on nb vdd vss gp gn hp hn cm tailgate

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
xme  top   enb   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=32   ad=9.28  as=9.28  pd=64.58 ps=64.58

* The tail gate is the output common mode, so the outputs sit one tail
* gate-source drop below vdd (0.55 V at tt, 0.26 V at ss_cold). The tail
* works in triode, which holds the common-mode loop gain near 1.1.
xmt  tail  tailgate top vdd sky130_fd_pr__pfet_01v8 l=0.5  w=32   ad=9.28  as=9.28  pd=64.58 ps=64.58

* pair, gm near 0.6 mS a side at tt, its offset is stored
xmip on    gp    tail  tail sky130_fd_pr__pfet_01v8 l=0.5  w=36   ad=10.44 as=10.44 pd=72.58 ps=72.58
xmin op    gn    tail  tail sky130_fd_pr__pfet_01v8 l=0.5  w=36   ad=10.44 as=10.44 pd=72.58 ps=72.58

* Loads near 50 uA each, mirrored from nb at L = 2 (about 2.5 uA/um), which
* keeps their gate area on nb at the 80 um2 of the first 12.5 uA loads.
xmlp on    nb    vss   vss  sky130_fd_pr__nfet_01v8 l=2    w=20   ad=5.8   as=5.8   pd=40.58 ps=40.58
xmln op    nb    vss   vss  sky130_fd_pr__nfet_01v8 l=2    w=20   ad=5.8   as=5.8   pd=40.58 ps=40.58

* Common-mode sense. 110 kohm a side sets the output resistance, so the gain
* near 30 and a time constant near 5 ns into the comparator.
xrcp op    cm    vss sky130_fd_pr__res_high_po w=0.35 l=110
xrcn on    cm    vss sky130_fd_pr__res_high_po w=0.35 l=110

* ============================================================================
* Offset storage
* ============================================================================

* 1 pF a side keeps kT/C near 64 uV
xcsp platep gp   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsn platen gn   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* hold switches close each gate onto its own drain while az is high
xmhp hp    hold  on    vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmhn hn    hold  op    vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* plates sit on vr while auto-zeroing, then move to the inputs
xmvp platep park vr    vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmvn platen park vr    vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsp platep amp  sp    vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsn platen amp  sn    vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26

* vr from its own divider near the sense common mode, cut by en. Fed from sp
* and sn through 50 kohm, the plates drew their start-up charge through the
* sense filter and held vref and the sense output off for 400 ns at ss_cold.
* About 3.5 kohm, because 4.7 kohm left the drawn plates 2 ns late on the
* sense path's wake at ss_hot.
xrvt vdd   vr    vss sky130_fd_pr__res_high_po w=1 l=41.06
xrvb vr    nvr   vss sky130_fd_pr__res_high_po w=1 l=15.3
xmvr nvr   en    vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=2.32 pd=9.16 ps=18.32

.ends preamp_core

* ============================================================================
* Cell
* ============================================================================

* The core brings out both sides of the differential break (hold switch to
* pair gate) and of the common-mode break (sense junction to tail gate) for
* the loop-gain testbench. The cell joins them.
.subckt preamp sp sn az en op on nb vdd vss
xcore sp sn az en op on nb vdd vss gp gn gp gn cm cm preamp_core
.ends preamp
