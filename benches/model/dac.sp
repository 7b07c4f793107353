* model dac: gate shift of the trim DAC at every code
* ----------------------------------------------------------------------------
* dac.sp      Gate shift of the trim DAC over all 64 codes
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.param tramp  = 10n
.param tcode  = @CODE_TIME@
.param tfirst = @FIRST_CODE@

* ============================================================================
* Supplies and references
* ============================================================================

vdd  vdd  0 pwl(0 0 {tramp} {vdd})
iref 0 iref 20u
rref iref 0 1meg

xbias iref vcm nb vdd 0 bias

* ============================================================================
* Codes
* ============================================================================

* Code 32 while the bias settles, then 0 to 63 for tcode each, through kit
* buffers. The bit sources are written by the model bench.
@CODES@
xb5 c5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xb4 c4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xb3 c3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xb2 c2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xb1 c1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xb0 c0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2

xdac bbp bbn gp gn d5 d4 d3 d2 d1 d0 nb vdd 0 dac

* baseband idle at vcm through 50 ohm
bbp  bbps 0 v = v(vcm)
bbn  bbns 0 v = v(vcm)
rbp  bbps bbp 50
rbn  bbns bbn 50

* ============================================================================
* Run
* ============================================================================

.options num_threads=1
.tran 0.1n {tfirst+64*tcode} 0 0.1n
.save v(gp) v(gn)

.control
set filetype=binary
run
let vgate = v(gp) - v(gn)
write dac.raw vgate
.endc
.end
