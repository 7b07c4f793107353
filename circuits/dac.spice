* ----------------------------------------------------------------------------
* dac.spice      Six-bit offset-trim current DAC
* ----------------------------------------------------------------------------

.subckt dac bbp bbn gp gn d5 d4 d3 d2 d1 d0 nb vdd vss

* ============================================================================
* Gate resistors
* ============================================================================

* 4 kohm gives the gate a DC path from its input and, with the 1.3 pF
* coupling MIM, a 5.2 ns gate pole
xrbp bbp gp vss sky130_fd_pr__res_high_po w=1 l=11
xrbn bbn gn vss sky130_fd_pr__res_high_po w=1 l=11

* ============================================================================
* Binary units
* ============================================================================

* a unit is one 0.42/16 finger off the W/L = 2/4 nb diode, about 130 nA, so
* one LSB moves gp by about 0.5 mV through 4 kohm. Every bit is built of the
* same finger, because scaling the finger width left a 2 LSB step at mid-code.

* bit 5
xmsk5 n5   nb   vss vss sky130_fd_pr__nfet_01v8 l=16   w=13.44 nf=32 ad=2.01 as=2.01 pd=23.43 ps=23.43
xmon5 gp   d5   n5  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmof5 vdd  d5b  n5  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip5 d5b d5   vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin5 d5b d5   vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 4
xmsk4 n4   nb   vss vss sky130_fd_pr__nfet_01v8 l=16   w=6.72 nf=16 ad=1.04 as=1.04 pd=12.07 ps=12.07
xmon4 gp   d4   n4  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmof4 vdd  d4b  n4  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip4 d4b d4   vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin4 d4b d4   vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 3
xmsk3 n3   nb   vss vss sky130_fd_pr__nfet_01v8 l=16   w=3.36 nf=8 ad=0.548 as=0.548 pd=6.39 ps=6.39
xmon3 gp   d3   n3  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmof3 vdd  d3b  n3  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip3 d3b d3   vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin3 d3b d3   vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 2
xmsk2 n2   nb   vss vss sky130_fd_pr__nfet_01v8 l=16   w=1.68 nf=4 ad=0.304 as=0.304 pd=3.55 ps=3.55
xmon2 gp   d2   n2  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmof2 vdd  d2b  n2  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip2 d2b d2   vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin2 d2b d2   vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 1
xmsk1 n1   nb   vss vss sky130_fd_pr__nfet_01v8 l=16   w=0.84 nf=2 ad=0.183 as=0.183 pd=2.13 ps=2.13
xmon1 gp   d1   n1  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmof1 vdd  d1b  n1  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip1 d1b d1   vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin1 d1b d1   vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 0
xmsk0 n0   nb   vss vss sky130_fd_pr__nfet_01v8 l=16   w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmon0 gp   d0   n0  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmof0 vdd  d0b  n0  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip0 d0b d0   vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin0 d0b d0   vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ============================================================================
* Reference on gn
* ============================================================================

* 32 fixed units, so both gates drop alike at mid-code and the replica can copy it
xmskr nr   nb   vss vss sky130_fd_pr__nfet_01v8 l=16   w=13.44 nf=32 ad=2.01 as=2.01 pd=23.43 ps=23.43
xmonr gn   vdd  nr  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
cwgp gp vss 5f
cwgn gn vss 5f

.ends dac
