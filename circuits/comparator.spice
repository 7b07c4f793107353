* ----------------------------------------------------------------------------
* comparator.spice      PMOS StrongARM latch with SR output latch
* ----------------------------------------------------------------------------

.subckt comparator op on strobe q vdd vss

* ============================================================================
* Clock
* ============================================================================

xik1 clkb  strobe vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xik2 clkb  strobe vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* StrongARM latch
* ============================================================================

* PMOS pair, because the preamp outputs settle between 0.26 V (ss_cold) and
* 0.70 V (ff_cold), below the threshold of an NMOS pair at ss_cold
xmt   tail  clkb  vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=8    ad=2.32 as=2.32 pd=16.58 ps=16.58

* 18 um2 a side for an offset sigma near 2 mV
xm1   xa    op    tail  vdd  sky130_fd_pr__pfet_01v8 l=0.75 w=24   ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2   xb    on    tail  vdd  sky130_fd_pr__pfet_01v8 l=0.75 w=24   ad=6.96 as=6.96 pd=48.58 ps=48.58

* cross-coupled inverters, outputs reset low
xm3   outa  outb  xa    vdd  sky130_fd_pr__pfet_01v8 l=0.3  w=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4   outb  outa  xb    vdd  sky130_fd_pr__pfet_01v8 l=0.3  w=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5   outa  outb  vss   vss  sky130_fd_pr__nfet_01v8 l=0.3  w=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6   outb  outa  vss   vss  sky130_fd_pr__nfet_01v8 l=0.3  w=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
xr1   outa  clkb  vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58
xr2   outb  clkb  vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58
xr3   xa    clkb  vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58
xr4   xb    clkb  vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58

* ============================================================================
* SR latch
* ============================================================================

* outb rises when op > on and sets q, outa resets it, both low hold
* q = nor(outa, qb)
xq1   q     outa  vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2   q     qb    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq3   qm    outa  vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
xq4   q     qb    qm    vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94

* qb = nor(outb, q)
xq5   qb    outb  vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq6   qb    q     vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq7   qbm   outb  vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
xq8   qb    q     qbm   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends comparator
