* sense_settle: sense output settling after a 16-LSB code step
* ----------------------------------------------------------------------------
* sense_settle.sp      Sense settling to 1/32 and 1/64 of a step
* ----------------------------------------------------------------------------

* first code step after the bias has settled (bench startup: within 80 ns)
.param twait  = 150n

.include package.spice

* blocks, for configurations that list only some of them
.include ../circuits/mixer.spice
.include ../circuits/bias.spice
.include ../circuits/dac.spice
.include ../circuits/sense.spice
.include ../circuits/preamp.spice

.param flo    = 4e9
.param tramp  = 10n
.param tcycle = 20n
.param thold  = {20*tcycle}
.param tstep  = {tramp + twait}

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

* code 32, then 48, through kit buffers
vc5 c5s 0 pwl(0 0 {tramp} {vdd})
vc4 c4s 0 pwl(0 0 {tstep} 0 {tstep+0.2n} {vdd})
rc5 c5s c5 50
rc4 c4s c4 50
xb5 c5   0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xb4 c4   0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xb3 zero 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xb2 zero 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xb1 zero 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xb0 zero 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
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
.tran 0.5p {tstep + thold + 1n} 0 5p
.save v(sp) v(sn) v(d4) v(vdd) v(xsense.vref)

.control
run

* end of the supply ramp, and the step at the DAC's inputs
* The buffers can pulse high while the supply ramps, so the step is sought
* only from 10 ns after the ramp.
let half  = v(vdd)[length(time)-1]/2
let vtop  = 0.999*v(vdd)[length(time)-1]
meas tran tsupply when v(vdd)=vtop rise=1
let tquiet = tsupply + 10e-9
meas tran tstep when v(d4)=half rise=1 from=$&tquiet

* before the step, and final value over the last two cycles of the hold
let vs  = v(sp) - v(sn)
let ta  = tstep - 20e-9
let tf1 = tstep + 360e-9
let tf2 = tstep + 400e-9
meas tran vbefore avg vs from=$&ta to=$&tstep
meas tran vfinal  avg vs from=$&tf1 to=$&tf2
meas tran vrefpre avg v(xsense.vref) from=$&ta to=$&tstep
let step32 = abs(vfinal - vbefore)/32
let step64 = abs(vfinal - vbefore)/64
let settle_step_mv = 1000*(vfinal - vbefore)
echo "settle_step_mv = $&settle_step_mv"

set tstepv   = "$&tstep"
set tsupplyv = "$&tsupply"
set tol32v   = "$&step32"
set tol64v   = "$&step64"
set finalv   = "$&vfinal"
set beforev  = "$&vbefore"
set vrefv    = "$&vrefpre"

* The sense output and vref carry 4 GHz ripple of several times the
* tolerance. Both are replaced by their centred mean over 1 ns (four LO
* periods), which nulls the LO and its harmonics, so only the slow settling
* is judged and the ripple cannot add a late crossing.
let vref = v(xsense.vref)
linearize vs vref
let n    = length(vs)
let h    = floor(0.5e-9/(time[1] - time[0]) + 0.5)
let span = time[2*h] - time[0]
let ivs  = integ(vs)
let ivr  = integ(vref)
let smooth  = (ivs[2*h,n-1] - ivs[0,n-1-2*h])/span
let vrefavg = (ivr[2*h,n-1] - ivr[0,n-1-2*h])/span
let tmid    = time[h,n-1-h]
setscale tmid

* Each figure is the last sample outside its tolerance, found without a
* measure, so a tolerance that is never left reads as zero.
let index   = vector(length(tmid))
let after   = tmid ge $tstepv
let before  = (tmid ge $tsupplyv)*(tmid le $tstepv)
let dev     = abs(smooth - ($finalv))
let t32     = tmid[vecmax((dev gt $tol32v)*after*index)]
let t64     = tmid[vecmax((dev gt $tol64v)*after*index)]
let settle_cycles      = (t32 - $tstepv + abs(t32 - $tstepv))/40e-9
let slot_settle_cycles = (t64 - $tstepv + abs(t64 - $tstepv))/40e-9
echo "settle_cycles = $&settle_cycles"
echo "slot_settle_cycles = $&slot_settle_cycles"

* start-up with code 32 held: vref to 1 mV, and the sense output to a
* quarter LSB (0.09 mV), from the end of the supply ramp
let devref  = abs(vrefavg - ($vrefv))
let devzero = abs(smooth - ($beforev))
let tref    = tmid[vecmax((devref gt 1e-3)*before*index)]
let tzero   = tmid[vecmax((devzero gt 90e-6)*before*index)]
let vref_settle_ns = (tref - $tsupplyv + abs(tref - $tsupplyv))*0.5e9
let zero_settle_ns = (tzero - $tsupplyv + abs(tzero - $tsupplyv))*0.5e9
let vref_mv        = 1000*$vrefv
echo "vref_mv = $&vref_mv"
echo "vref_settle_ns = $&vref_settle_ns"
echo "zero_settle_ns = $&zero_settle_ns"
.endc
.end
