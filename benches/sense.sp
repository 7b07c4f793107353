* sense: sense output per LSB about mid-code, LO running, baseband idle
* ----------------------------------------------------------------------------
* sense.sp      Sign and size of the sensed feedthrough per LSB
* ----------------------------------------------------------------------------

.include package.spice

.param flo    = 4e9
.param tslot  = 140n
.param tstep1 = 100n
.param tstep2 = {tstep1 + tslot}
.param tstep3 = {tstep2 + tslot}
.param tread  = 120n

* ============================================================================
* Supplies and references
* ============================================================================

vdd  vdd  0 {vdd}
vpkg vpkg 0 {vdd}
iref 0 iref 20u
rref iref 0 1meg

* ============================================================================
* Stimulus
* ============================================================================

vlo  los 0 pulse(0 {vdd} 0 25p 25p {0.5/flo-25p} {1/flo})
rlo  los lo 50

* baseband idle at vcm
bbp  bbps 0 v = v(vcm)
bbn  bbns 0 v = v(vcm)
rbp  bbps bbp 50
rbn  bbns bbn 50

* code 32, then 33, 31 and 32 again, through kit buffers
vc5 c5s 0 pwl(0 {vdd} {tstep1} {vdd} {tstep1+0.2n} {vdd} {tstep2} {vdd} {tstep2+0.2n} 0 {tstep3} 0 {tstep3+0.2n} {vdd})
vcl cls 0 pwl(0 0 {tstep1} 0 {tstep1+0.2n} 0 {tstep2} 0 {tstep2+0.2n} {vdd} {tstep3} {vdd} {tstep3+0.2n} 0)
vc0 c0s 0 pwl(0 0 {tstep1} 0 {tstep1+0.2n} {vdd} {tstep2} {vdd} {tstep2+0.2n} {vdd} {tstep3} {vdd} {tstep3+0.2n} 0)
rc5 c5s c5 50
rcl cls cl 50
rc0 c0s c0 50
xb5 c5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xb4 cl 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xb3 cl 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xb2 cl 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xb1 cl 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xb0 c0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xtie 0 0 vdd vdd one zero sky130_fd_sc_hd__conb_1

* ============================================================================
* Device under test and package
* ============================================================================

xmixer bbp bbn gp gn lo outp outn 0 mixer
xbias  iref vcm nb vdd 0 bias
xdac   bbp bbn gp gn d5 d4 d3 d2 d1 d0 nb vdd 0 dac
xsense outp outn lo one sp sn vdd 0 sense

* preamp as the sense load, auto-zeroing, crossed as in the top level
xpre   sn sp one one op on nb vdd 0 preamp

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
.tran 0.5p {tstep3 + tread + 2n} 0 5p
.save v(sp) v(sn) v(d0) v(d5) v(outp) v(outn)

.control
run
let vs = v(sp) - v(sn)
set filetype=binary
write sense.raw vs v(outp) v(outn)
* read at the strobe time of each slot (tstep + tread)
meas tran v32  find vs at=100n
meas tran v33  find vs at=220n
meas tran v31  find vs at=360n
meas tran v32b find vs at=500n
let sense_lsb_mv = 1000*(v33 - v31)/2
let sense_up_mv = 1000*(v33 - v32b)
let sense_down_mv = 1000*(v32b - v31)
let sense_mid_mv = 1000*v32b
echo "sense_lsb_mv = $&sense_lsb_mv"
echo "sense_up_mv = $&sense_up_mv"
echo "sense_down_mv = $&sense_down_mv"
echo "sense_mid_mv = $&sense_mid_mv"
.endc
.end
