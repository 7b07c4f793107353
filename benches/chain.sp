* chain: sense, preamp and comparator decisions about balance
* ----------------------------------------------------------------------------
* chain.sp      Calibration chain decisions at +/-1 and +/-16 LSB
* ----------------------------------------------------------------------------

.include package.spice
.include ../circuits/caeltone.spice

.param flo   = 4e9
.param tramp = 10n

* slot boundaries, one logic delay after the clock edges of the search
.param t1 = 130.4n
.param t2 = 270.4n
.param t3 = 410.4n
.param t4 = 550.4n
.param te = 0.1n

* ============================================================================
* Supplies and references
* ============================================================================

vdd  vdd  0 pwl(0 0 {tramp} {vdd})
vpkg vpkg 0 pwl(0 0 {tramp} {vdd})
iref 0 iref 20u
rref iref 0 1meg

* ============================================================================
* LO and idle baseband
* ============================================================================

vlo  los 0 pulse(0 {vdd} 0 25p 25p {0.5/flo-25p} {1/flo})
rlo  los lo 50

bbp  bbps 0 v = v(vcm)
bbn  bbns 0 v = v(vcm)
rbp  bbps bbp 50
rbn  bbns bbn 50

* ============================================================================
* Search outputs
* ============================================================================

* The search's own timing with its reset released at 93.3 ns: slot k runs
* from 130 + 140k ns, az falls at cycle 5 and strobe is high in cycle 6.
* Codes 48, 16, 33 and 31, one slot each, after code 32 through start-up.
* The first slot is the first strobe after the supply, as in the search.
vaz  azs  0 pulse({vdd} 0 230.4n 100p 100p 39.9n 140n)
vst  sts  0 pulse(0 {vdd} 250.4n 100p 100p 19.9n 140n)
vse  ses  0 {vdd}

vd5  d5s  0 pwl(0 {vdd} {t1} {vdd} {t1+te} {vdd} {t2} {vdd} {t2+te} 0 {t3} 0 {t3+te} {vdd} {t4} {vdd} {t4+te} 0)
vd4  d4s  0 pwl(0 0 {t1} 0 {t1+te} {vdd} {t2} {vdd} {t2+te} {vdd} {t3} {vdd} {t3+te} 0 {t4} 0 {t4+te} {vdd})
vd3  d3s  0 pwl(0 0 {t4} 0 {t4+te} {vdd})
vd0  d0s  0 pwl(0 0 {t3} 0 {t3+te} {vdd})

rd5  d5s  d5r 50
rd4  d4s  d4r 50
rd3  d3s  d3r 50
rd0  d0s  d0r 50
raz  azs  azr 50
rst  sts  str 50
rse  ses  ser 50

* kit buffers, as at the outputs of the synthesised search
xbd5  d5r  0  0  vdd  vdd  d5        sky130_fd_sc_hd__buf_2
xbd4  d4r  0  0  vdd  vdd  d4        sky130_fd_sc_hd__buf_2
xbd3  d3r  0  0  vdd  vdd  d3        sky130_fd_sc_hd__buf_2
xbd2  d3r  0  0  vdd  vdd  d2        sky130_fd_sc_hd__buf_2
xbd1  d3r  0  0  vdd  vdd  d1        sky130_fd_sc_hd__buf_2
xbd0  d0r  0  0  vdd  vdd  d0        sky130_fd_sc_hd__buf_2
xbse  ser  0  0  vdd  vdd  sense_en  sky130_fd_sc_hd__buf_2
xbaz  azr  0  0  vdd  vdd  az        sky130_fd_sc_hd__buf_2
xbst  str  0  0  vdd  vdd  strobe    sky130_fd_sc_hd__buf_2

* wire loads
cwd5  d5        0  10f
cwd4  d4        0  10f
cwd3  d3        0  10f
cwd2  d2        0  10f
cwd1  d1        0  10f
cwd0  d0        0  10f
cwse  sense_en  0  10f
cwaz  az        0  10f
cwst  strobe    0  10f
cwcm  cmp       0  5f

* ============================================================================
* Device and package
* ============================================================================

xdut vdd 0 lo bbp bbn outp outn iref vcm d5 d4 d3 d2 d1 d0
+ sense_en az strobe cmp caeltone

xpadp outp pad
xpadn outn pad
xchp  vpkg outp bondwire
xchn  vpkg outn bondwire
xwp   outp antp bondwire
xwn   outn antn bondwire
xant  antp antn antenna

* ============================================================================
* Run
* ============================================================================

.options num_threads=1
* Steps of at most 10 ps. Against 5 ps the upconvert figures at tt moved by
* 0.02 dB (gain) and 0.3 dB (LO+3fbb), and the run took a third less time.
.tran 0.5p 692n 0 10p
.save v(vdd) v(cmp) v(xdut.sp) v(xdut.sn) v(xdut.op) v(xdut.on)

.control
run

* decisions, read just before the clock edge that takes them. A code above
* balance must give cmp low.
let half = v(vdd)[length(time)-1]/2
meas tran cmp48 find v(cmp) at=269n
meas tran cmp16 find v(cmp) at=409n
meas tran cmp33 find v(cmp) at=549n
meas tran cmp31 find v(cmp) at=689n
let chain_wrong = (cmp48 gt half) + (cmp16 lt half) + (cmp33 gt half) + (cmp31 lt half)
echo "chain_wrong = $&chain_wrong"

* sense and preamp outputs at each strobe
let vsense = v(xdut.sp) - v(xdut.sn)
let vpre   = v(xdut.op) - v(xdut.on)
meas tran sense48_mv find vsense at=250n
meas tran sense16_mv find vsense at=390n
meas tran sense33_mv find vsense at=530n
meas tran sense31_mv find vsense at=670n
meas tran pre33_mv   find vpre   at=531n
meas tran pre31_mv   find vpre   at=671n
meas tran pre_cm     find v(xdut.op) at=671n
let s33 = 1000*sense33_mv
let s31 = 1000*sense31_mv
let p33 = 1000*pre33_mv
let p31 = 1000*pre31_mv
echo "chain_sense33_mv = $&s33"
echo "chain_sense31_mv = $&s31"
echo "chain_pre33_mv = $&p33"
echo "chain_pre31_mv = $&p31"
.endc
.end
