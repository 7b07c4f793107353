* model norton: switched transconductance of the pair with the drains held
* ----------------------------------------------------------------------------
* norton.sp      Switched transconductance with the drains held
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @TOP@

.param flo   = 4e9
.param delta = 5m
.param tstep = 66n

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

* differential step of +delta to -delta about the IP's own vcm
vsign sign 0 pwl(0 1 {tstep} 1 {tstep+100p} -1)
bbp  bbps 0 v = v(vcm) + 0.5*delta*v(sign)
bbn  bbns 0 v = v(vcm) - 0.5*delta*v(sign)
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
.tran 0.5p 72n 0 5p
.save i(vhp) i(vhn) v(xdut.gp) v(xdut.gn)

.control
set filetype=binary
run
let idiff = i(vhp) - i(vhn)
let vgate = v(xdut.gp) - v(xdut.gn)
write norton.raw idiff vgate
.endc
.end
