* ----------------------------------------------------------------------------
* bias.spice      Replica bias for the pair and mirror reference
* ----------------------------------------------------------------------------

* The core brings out the follower gate (fgate, closed to iref) and the
* replica gate (rgate, closed to grep), so that bias_loop can break both
* loops. The cell bias closes them.
.subckt bias_core iref vcm nb vdd vss fgate grep rgate

* ============================================================================
* nb reference and buffer
* ============================================================================

* The bench current flows straight into the reference drain, so nb is the
* gate voltage of a W/L = 16/4 device at that current (1.25 uA/um) while the
* follower charges the 6 pF of unit and load gates on nb.
xmref  iref  nb    vss vss sky130_fd_pr__nfet_01v8 l=4 w=16 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61

* A native follower keeps iref within about 0.1 V of nb, which leaves the
* reference far from the supply at ss_cold (a standard device would need
* 1.56 V there).
xmfol  vdd   fgate nb  vss sky130_fd_pr__nfet_03v3_nvt l=0.5 w=20 nf=4 ad=2.9 as=2.9 pd=24 ps=24

* follower load, about 85 uA, sets the nb pole near 50 MHz
xmfld  nb    nb    vss vss sky130_fd_pr__nfet_01v8 l=1 w=24 nf=6 ad=3.48 as=3.48 pd=31.7 ps=31.7

* compensation, 0.75 pF for 65 deg at ff_cold
xcx    iref  vss   sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* The bench current is present before the supply. With vdd low this diode
* holds iref near its final level instead of letting it float up, and it is
* reverse biased once the supply is up.
xmclp  iref  iref  vdd vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Replica drain reference
* ============================================================================

* 22 uA through two gate-resistor copies puts sx about 0.17 V under vdd
xrx0   vdd   sx0   vss sky130_fd_pr__res_high_po w=1 l=11
xrx1   sx0   sx    vss sky130_fd_pr__res_high_po w=1 l=11
xmx    vbp   vbp   sx  vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=33 nf=6 ad=4.79 as=4.79 pd=41.6 ps=41.6
xmxs   vbp   nb    vss vss sky130_fd_pr__nfet_01v8 l=4 w=18 nf=8 ad=2.9 as=2.9 pd=22.6 ps=22.6

* ============================================================================
* Replica of pair and switch
* ============================================================================

* Four gate-resistor copies in parallel against two in series: the replica
* drain is held at sx, so the drain current is eight times the reference
* current whatever the resistor corner.
xrd0   vdd   rd    vss sky130_fd_pr__res_high_po w=1 l=11
xrd1   vdd   rd    vss sky130_fd_pr__res_high_po w=1 l=11
xrd2   vdd   rd    vss sky130_fd_pr__res_high_po w=1 l=11
xrd3   vdd   rd    vss sky130_fd_pr__res_high_po w=1 l=11

* one 25 um pair instance, so its own mismatch moves the pair current by
* about 2.6%
xmrep  rd    rgate trep vss sky130_fd_pr__nfet_01v8 l=0.15 w=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

* The switch copy is 1/32 of the tail switch, not 1/4. Its drop raises the
* pair's gate drive where the switch is weak (slow, hot, low supply), which
* holds the gain window, and the replica runs near 0.4 of the pair's
* current density.
xmrsw  trep  vdd   vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Common-gate stage to vcm. It runs at twice the reference density of xmx,
* so its source, the replica drain, sits at sx.
xmcg   vcm   vbp   rd   vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=60 nf=12 ad=8.7 as=8.7 pd=75.5 ps=75.5
xmcgs  vcm   nb    vss  vss sky130_fd_pr__nfet_01v8 l=4 w=34 nf=8 ad=4.9 as=4.9 pd=42.5 ps=42.5

* Gate path with the 32-unit mid-code drop of the dac: eight dac units
* through four gate resistors in series. The MIM bypasses the path so that
* the replica gate adds no pole to the loop.
xrg0   vcm   rg0   vss sky130_fd_pr__res_high_po w=1 l=11
xrg1   rg0   rg1   vss sky130_fd_pr__res_high_po w=1 l=11
xrg2   rg1   rg2   vss sky130_fd_pr__res_high_po w=1 l=11
xrg3   rg2   grep  vss sky130_fd_pr__res_high_po w=1 l=11
xcg    vcm   grep  sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xmdu0  nd   nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdu1  nd   nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdu2  nd   nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdu3  nd   nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdu4  nd   nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdu5  nd   nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdu6  nd   nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdu7  nd   nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdon  grep  vdd   nd  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vcm decoupling, 0.8 pF, the dominant pole of the replica loop
xcvcm  vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends bias_core

* ============================================================================
* Cell, both loops closed
* ============================================================================

.subckt bias iref vcm nb vdd vss
xcore iref vcm nb vdd vss iref grep grep bias_core
.ends bias
