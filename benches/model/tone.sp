* model tone: transistor tone run beside the model
* ----------------------------------------------------------------------------
* tone.sp      Tone run of the whole circuit at mid-code
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @PACKAGE@
.include @TOP@

.param fbb   = 500e6
.param flo   = 4e9
.param abb   = 45.6m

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

* LO, 0 to vdd with 25 ps edges behind 50 ohm
vlo  los 0 pulse(0 {vdd} 0 25p 25p {0.5/flo-25p} {1/flo})
rlo  los lo 50

* baseband around the IP's own vcm, 50 ohm each side
bbp  bbps 0 v = v(vcm) + abb*sin(2*pi*fbb*time)
bbn  bbns 0 v = v(vcm) - abb*sin(2*pi*fbb*time)
rbp  bbps bbp 50
rbn  bbns bbn 50

* code at mid-scale, sense path off
xtie0 0 0 vdd vdd one zero sky130_fd_sc_hd__conb_1

* ============================================================================
* Device and package
* ============================================================================

xdut vdd 0 lo bbp bbn outp outn iref vcm one zero zero zero zero zero
+ zero zero zero cmp caeltone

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
.tran 0.5p 80n 0 5p
.save v(antp) v(antn) v(xdut.gp) v(xdut.gn)

.control
set filetype=binary
run
let vant  = v(antp) - v(antn)
let vgate = v(xdut.gp) - v(xdut.gn)
write tone.raw vant vgate
.endc
.end
