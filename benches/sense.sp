* sense: sense output per LSB about mid-code, LO running, baseband idle
* ----------------------------------------------------------------------------
* sense.sp      Sign and size of the sensed feedthrough per LSB
* ----------------------------------------------------------------------------

* first code step after the bias has settled (bench startup: within 80 ns)
.param twait  = 130n

.include package.spice

.param flo    = 4e9
.param tramp  = 10n
* Each reading is at a slot's strobe time, so the next step can follow
* it at once.
.param tslot  = 121n
.param tread  = 120n
.param tstep1 = {tramp + twait}
.param tstep2 = {tstep1 + tslot}
.param tstep3 = {tstep2 + tslot}

* ============================================================================
* Supplies and references
* ============================================================================

vdd  vdd  0 pwl(0 0 {tramp} {vdd})
vpkg vpkg 0 pwl(0 0 {tramp} {vdd})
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

* code 32, then 33, 32 and 31, through kit buffers
vc5 c5s 0 pwl(0 0 {tramp} {vdd} {tstep3} {vdd} {tstep3+0.2n} 0)
vcl cls 0 pwl(0 0 {tstep3} 0 {tstep3+0.2n} {vdd})
vc0 c0s 0 pwl(0 0 {tstep1} 0 {tstep1+0.2n} {vdd} {tstep2} {vdd} {tstep2+0.2n} 0 {tstep3} 0 {tstep3+0.2n} {vdd})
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
.tran 0.5p {tstep3 + tread + 1n} 0 5p
.save v(sp) v(sn) v(d0) v(d5) v(outp) v(outn) v(lo) v(vdd)
+ v(xsense.xp) v(xsense.xn)

.control
run

* step times at the DAC's inputs, so nothing below depends on the wait
* The buffers can pulse high while the supply ramps, so the steps are sought
* only from 10 ns after the ramp.
let half = v(vdd)[length(time)-1]/2
let vtop = 0.999*v(vdd)[length(time)-1]
meas tran tsupply when v(vdd)=vtop rise=1
let tquiet = tsupply + 10e-9
meas tran ts1 when v(d0)=half rise=1 from=$&tquiet
meas tran ts2 when v(d0)=half fall=1 from=$&tquiet
meas tran ts3 when v(d5)=half fall=1 from=$&tquiet

* Every reading is the sense output averaged over the last 1 ns (four LO
* periods) before the strobe time of its slot, 120 ns after the step, to
* remove the 4 GHz ripple. The code 32 reading before the first step is
* taken at the strobe time of the slot before it.
let vs = v(sp) - v(sn)
let r0a = ts1 - 21e-9
let r0b = ts1 - 20e-9
let r1a = ts1 + 119e-9
let r1b = ts1 + 120e-9
let r2a = ts2 + 119e-9
let r2b = ts2 + 120e-9
let r3a = ts3 + 119e-9
let r3b = ts3 + 120e-9
meas tran v32  avg vs from=$&r0a to=$&r0b
meas tran v33  avg vs from=$&r1a to=$&r1b
meas tran v32b avg vs from=$&r2a to=$&r2b
meas tran v31  avg vs from=$&r3a to=$&r3b

* up is 32 to 33, down is 33 back to 32, carry is 32 to 31
let sense_lsb_mv   = 1000*(v33 - v31)/2
let sense_up_mv    = 1000*(v33 - v32)
let sense_down_mv  = 1000*(v33 - v32b)
let sense_carry_mv = 1000*(v32b - v31)
let sense_mid_mv   = 1000*v32b
echo "sense_lsb_mv = $&sense_lsb_mv"
echo "sense_up_mv = $&sense_up_mv"
echo "sense_down_mv = $&sense_down_mv"
echo "sense_carry_mv = $&sense_carry_mv"
echo "sense_mid_mv = $&sense_mid_mv"

* sense phase
* Angle of the feedthrough that two LSB add (code 33 against 31) against the
* fundamental of lo, over the 20 ns before the strobe. It is taken at the
* switch side of the coupling MIMs, which is what the switches sample, and
* at the drains. The sense phase must lie between 0 and 60 deg.
let wt  = 2*pi*4e9*time
let vx  = v(xsense.xp) - v(xsense.xn)
let vd  = v(outp) - v(outn)
let xc  = vx*cos(wt)
let xs  = vx*sin(wt)
let dc  = vd*cos(wt)
let ds  = vd*sin(wt)
let lc  = v(lo)*cos(wt)
let ls  = v(lo)*sin(wt)
let w1a = ts1 + 100e-9
let w3a = ts3 + 100e-9
meas tran xc33 avg xc from=$&w1a to=$&r1b
meas tran xs33 avg xs from=$&w1a to=$&r1b
meas tran xc31 avg xc from=$&w3a to=$&r3b
meas tran xs31 avg xs from=$&w3a to=$&r3b
meas tran dc33 avg dc from=$&w1a to=$&r1b
meas tran ds33 avg ds from=$&w1a to=$&r1b
meas tran dc31 avg dc from=$&w3a to=$&r3b
meas tran ds31 avg ds from=$&w3a to=$&r3b
meas tran alc  avg lc from=$&w3a to=$&r3b
meas tran als  avg ls from=$&w3a to=$&r3b
let zx = (xc33 - xc31) - j(xs33 - xs31)
let zd = (dc33 - dc31) - j(ds33 - ds31)
let zl = alc - j(als)
let sense_phase_deg = 180*ph(zx/zl)/pi
let drain_phase_deg = 180*ph(zd/zl)/pi
let drain_lsb_mv    = 1000*mag(zd)
echo "sense_phase_deg = $&sense_phase_deg"
echo "drain_phase_deg = $&drain_phase_deg"
echo "drain_lsb_mv = $&drain_lsb_mv"
.endc
.end
