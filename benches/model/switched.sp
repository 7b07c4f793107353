* model switched: pair transfer through the switched tail with the drains held
* ----------------------------------------------------------------------------
* switched.sp      Pair transfer through the switched tail
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @TOP@

.param flo    = 4e9
.param tsweep = 60n
.param span   = 240m

* ============================================================================
* Supplies and references
* ============================================================================

vdd  vdd  0 {vdd}
iref 0 iref 20u
rref iref 0 1meg

* ============================================================================
* Stimulus
* ============================================================================

* LO, 0 to vdd with 25 ps edges behind 50 ohm
vlo  los 0 pulse(0 {vdd} 0 25p 25p {0.5/flo-25p} {1/flo})
rlo  los lo 50

* The ramp moves the gates by about 2 mV per LO period, so each period sees
* the pair at one gate voltage with the tail switching as in the tone run.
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
.tran 0.5p {2*tsweep} 0 5p
.save i(vhp) i(vhn) v(xdut.gp) v(xdut.gn)

.control
set filetype=binary
run
let idiff = i(vhp) - i(vhn)
let vgate = v(xdut.gp) - v(xdut.gn)
write switched.raw idiff vgate
.endc
.end
