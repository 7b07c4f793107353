* ----------------------------------------------------------------------------
* mixer.spice      Switched-tail upconverter core
* ----------------------------------------------------------------------------

.subckt mixer bbp bbn gp gn lo outp outn vss

* coupling
* 25.5 um square MIM gives 1.3 pF, so the gate pole with the dac's 4 kohm is 5.2 ns
xccp bbp gp sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
xccn bbn gn sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5

* pair, ABBA with end dummies
* four 25 um fingers a side carry 0.8 mA at gm/Id near 15 with the tail on
xmd0 vss  vss vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=5  nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1a outp gp  tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm2a outn gn  tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm2b outn gn  tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1b outp gp  tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1c outp gp  tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm2c outn gn  tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm2d outn gn  tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm1d outp gp  tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmd1 vss  vss vss  vss sky130_fd_pr__nfet_01v8 l=0.15 w=5  nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail switch
* 64 um in 16 fingers is 12 ohm on at tt and stays under 20 ohm at ss_cold
xm3 tail lo vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=16 ad=9.86 as=10.44 pd=80.9 ps=86.6

.ends mixer
