* ----------------------------------------------------------------------------
* bias.spice      Replica bias for the pair and mirror reference
* ----------------------------------------------------------------------------

.subckt bias iref vcm nb vdd vss

* ============================================================================
* Reference mirror
* ============================================================================

* 20 uA at 1.25 uA/um and L = 4 um
xmref  iref iref vss vss sky130_fd_pr__nfet_01v8 l=4 w=16 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
xmsink pb   iref vss vss sky130_fd_pr__nfet_01v8 l=4 w=16 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61

* pmos mirror, 20 uA into the replica and 2.5 uA into nb
xmpd   pb  pb vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmpr   vcm pb vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmpn   nb  pb vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nb unit, W = 2 um at 2.5 uA
xmnb   nb  nb vss vss sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Replica of pair and switch
* ============================================================================

* five parallel copies of the dac's gate resistor carry 20 uA, so the drop
* equals the 32-unit mid-scale drop of the gates
xrd0 vcm grep vss sky130_fd_pr__res_high_po w=1 l=11
xrd1 vcm grep vss sky130_fd_pr__res_high_po w=1 l=11
xrd2 vcm grep vss sky130_fd_pr__res_high_po w=1 l=11
xrd3 vcm grep vss sky130_fd_pr__res_high_po w=1 l=11
xrd4 vcm grep vss sky130_fd_pr__res_high_po w=1 l=11

* 1/40 of the 100 um pair side and of the 64 um tail switch
xmrep  grep grep trep vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmrsw  trep vdd  vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* vcm decoupling
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
cwvcm  vcm  vss 20f
cwnb   nb   vss 20f

.ends bias
