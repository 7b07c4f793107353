* dac: gate offset span of the trim DAC over codes 0, 32 and 63
* ----------------------------------------------------------------------------
* dac.sp      DC span of the offset-trim DAC
* ----------------------------------------------------------------------------

.param tramp = 10n
.param t0    = 200n
.param t63   = 250n
.param t31   = 300n
.param tstop = 350n

* ============================================================================
* Supplies and references
* ============================================================================

vdd  vdd  0 pwl(0 0 {tramp} {vdd})
iref 0 iref 20u
rref iref 0 1meg

.include ../circuits/bias.spice
xbias iref vcm nb vdd 0 bias

* ============================================================================
* Codes
* ============================================================================

* Code 32 while the bias settles, then 0, 63 and 31 for 50 ns each, through
* kit buffers. Code 31 gives the step across the major carry.
vc5 c5s 0 pwl(0 0 {tramp} {vdd} {t0} {vdd} {t0+0.2n} 0 {t63} 0 {t63+0.2n} {vdd}
+ {t31} {vdd} {t31+0.2n} 0)
vcl cls 0 pwl(0 0 {t63} 0 {t63+0.2n} {vdd})
rc5 c5s c5 50
rcl cls cl 50
xb5 c5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xb4 cl 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xb3 cl 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xb2 cl 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xb1 cl 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xb0 cl 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2

xdac bbp bbn gp gn d5 d4 d3 d2 d1 d0 nb vdd 0 dac

* baseband idle at vcm through 50 ohm
bbp  bbps 0 v = v(vcm)
bbn  bbns 0 v = v(vcm)
rbp  bbps bbp 50
rbn  bbns bbn 50

* ============================================================================
* Run
* ============================================================================

* A transient from a supply ramp, read at each code once it has settled,
* because a failed operating point would silently become a transient of its
* own. Each code is read over the last 20 ns of its 50 ns.
.options num_threads=1
.tran 0.1n {tstop} 0 0.1n
.save v(gp) v(gn)

.control
run
let diff = v(gp) - v(gn)
meas tran d32 avg diff from=180n to=200n
meas tran d0  avg diff from=230n to=250n
meas tran d63 avg diff from=280n to=300n
meas tran d31 avg diff from=330n to=350n
let half_low  = 1000*abs(d0 - d32)
let half_high = 1000*abs(d63 - d32)
let span_mv = (half_low lt half_high)*half_low + (half_low ge half_high)*half_high
let lsb_mv  = 1000*(d63 - d0)/63

* step across the major carry, in LSB less one
let msb_dnl_lsb = 1000*(d32 - d31)/lsb_mv - 1
echo "half_low_mv = $&half_low"
echo "half_high_mv = $&half_high"
echo "span_mv = $&span_mv"
echo "lsb_mv = $&lsb_mv"
echo "msb_dnl_lsb = $&msb_dnl_lsb"
.endc
.end
