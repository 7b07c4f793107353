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

* A unit is one 0.42/12 finger off nb, about 170 nA at tt, so one LSB moves
* gp by about 0.67 mV through the gate resistor. The length is set at ss with
* passives low, where the gate resistor is smallest and the smaller
* half-span still reads 15.0 mV. Every unit is an instance of
* its own. The kit's corner models shift a device by its total width, so
* fingers grouped with nf would carry a different current per finger in each
* bit and leave a step at the major carry.

* bit 5, 32 units
xmu5_0  n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_1  n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_2  n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_3  n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_4  n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_5  n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_6  n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_7  n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_8  n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_9  n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_10 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_11 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_12 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_13 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_14 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_15 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_16 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_17 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_18 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_19 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_20 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_21 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_22 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_23 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_24 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_25 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_26 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_27 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_28 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_29 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_30 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu5_31 n5  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmon5   gp  d5   n5  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmof5   vdd d5b  n5  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip5   d5b d5  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin5   d5b d5  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 4, 16 units
xmu4_0  n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4_1  n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4_2  n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4_3  n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4_4  n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4_5  n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4_6  n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4_7  n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4_8  n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4_9  n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4_10 n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4_11 n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4_12 n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4_13 n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4_14 n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu4_15 n4  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmon4   gp  d4   n4  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmof4   vdd d4b  n4  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip4   d4b d4  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin4   d4b d4  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 3, 8 units
xmu3_0  n3  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu3_1  n3  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu3_2  n3  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu3_3  n3  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu3_4  n3  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu3_5  n3  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu3_6  n3  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu3_7  n3  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmon3   gp  d3   n3  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmof3   vdd d3b  n3  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip3   d3b d3  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin3   d3b d3  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 2, 4 units
xmu2_0  n2  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu2_1  n2  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu2_2  n2  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu2_3  n2  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmon2   gp  d2   n2  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmof2   vdd d2b  n2  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip2   d2b d2  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin2   d2b d2  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 1, 2 units
xmu1_0  n1  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu1_1  n1  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmon1   gp  d1   n1  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmof1   vdd d1b  n1  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip1   d1b d1  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin1   d1b d1  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 0, 1 unit
xmu0_0  n0  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmon0   gp  d0   n0  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmof0   vdd d0b  n0  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip0   d0b d0  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin0   d0b d0  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ============================================================================
* Reference on gn
* ============================================================================

* 32 fixed units, so both gates drop alike at mid-code and the replica can
* copy it
xmur_0   nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_1   nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_2   nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_3   nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_4   nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_5   nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_6   nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_7   nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_8   nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_9   nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_10  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_11  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_12  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_13  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_14  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_15  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_16  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_17  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_18  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_19  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_20  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_21  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_22  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_23  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_24  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_25  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_26  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_27  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_28  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_29  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_30  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmur_31  nr  nb   vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmonr    gn  vdd  nr  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ============================================================================
* Dummy units
* ============================================================================

* 52 units of the ring around the drawn array, tied off to vss. They give
* every active unit the same neighbours and match the layout in LVS.
xmd_0   vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_1   vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_2   vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_3   vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_4   vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_5   vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_6   vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_7   vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_8   vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_9   vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_10  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_11  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_12  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_13  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_14  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_15  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_16  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_17  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_18  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_19  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_20  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_21  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_22  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_23  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_24  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_25  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_26  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_27  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_28  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_29  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_30  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_31  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_32  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_33  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_34  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_35  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_36  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_37  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_38  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_39  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_40  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_41  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_42  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_43  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_44  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_45  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_46  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_47  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_48  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_49  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_50  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd_51  vss  vss  vss vss sky130_fd_pr__nfet_01v8 l=12 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dac
