* gate_dc: DC transfer from the baseband inputs to the pair gates
* ----------------------------------------------------------------------------
* gate_dc.sp      Gate DC path of a held baseband level
* ----------------------------------------------------------------------------

.include package.spice

.param flo  = 4e9
.param adc  = 45.6m
.param tset = 10n
.param thold = 100n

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

* a long run of equal bits: the inputs step apart at tset and stay there
vstep step 0 pwl(0 0 {tset} 0 {tset+100p} {adc})
bbp   bbps 0 v = v(vcm) + v(step)
bbn   bbns 0 v = v(vcm) - v(step)
rbp  bbps bbp 50
rbn  bbns bbn 50

* code at mid-scale
xtie 0 0 vdd vdd one zero sky130_fd_sc_hd__conb_1

* ============================================================================
* Device and package
* ============================================================================

xmixer bbp bbn gp gn lo outp outn 0 mixer
xbias  iref vcm nb vdd 0 bias
xdac   bbp bbn gp gn one zero zero zero zero zero nb vdd 0 dac

* sense coupling load on the drains
xccp outp 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn outn 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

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
.tran 1p {thold} 0 5p
.save v(gp) v(gn) v(bbp) v(bbn)

.control
run
let vg = v(gp) - v(gn)
let vb = v(bbp) - v(bbn)
meas tran g0 avg vg from=5n to=10n
meas tran g1 avg vg from=90n to=100n
meas tran b1 avg vb from=90n to=100n
let gate_dc_ratio = (g1 - g0)/b1
echo "gate_dc_ratio = $&gate_dc_ratio"
.endc
.end
