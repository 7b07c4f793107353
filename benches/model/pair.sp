* model pair: large-signal transfer of the pair with the tail switch on
* ----------------------------------------------------------------------------
* pair.sp      Pair transfer with the tail switch held on
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @TOP@

.param tsweep = 60n
.param span   = 160m

* ============================================================================
* Supplies and references
* ============================================================================

vdd  vdd  0 {vdd}
iref 0 iref 20u
rref iref 0 1meg

* tail switch held on through the LO's 50 ohm
vlo  los 0 {vdd}
rlo  los lo 50

* ============================================================================
* Stimulus
* ============================================================================

* A slow ramp in a transient stands in for a DC sweep, because a failed
* operating point would pass silently. The gates follow the inputs through
* the coupling MIMs and the gate resistors alike, so the ramp adds no lag.
vramp ramp 0 pwl(0 -1 {tsweep} -1 {2*tsweep} 1)
bbp  bbps 0 v = v(vcm) + 0.5*span*v(ramp)
bbn  bbns 0 v = v(vcm) - 0.5*span*v(ramp)
rbp  bbps bbp 50
rbn  bbns bbn 50

xtie0 0 0 vdd vdd one zero sky130_fd_sc_hd__conb_1

* ============================================================================
* Device, drains held at the supply
* ============================================================================

xdut vdd 0 lo bbp bbn outp outn iref vcm one zero zero zero zero zero
+ zero zero zero cmp caeltone

vhp vdd outp 0
vhn vdd outn 0

* ============================================================================
* Run
* ============================================================================

.options num_threads=1
.tran 50p {2*tsweep} 0 50p
.save i(vhp) i(vhn) v(xdut.gp) v(xdut.gn)

.control
set filetype=binary
run
let idiff = i(vhp) - i(vhn)
let vgate = v(xdut.gp) - v(xdut.gn)
write pair.raw idiff vgate
.endc
.end
