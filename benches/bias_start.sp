bias_start: nb and vcm after the supply ramp
* ----------------------------------------------------------------------------
* bias_start.sp      Bias cell start-up from the supply ramp
* ----------------------------------------------------------------------------

.option num_threads=1

.param tramp = 10n
* The final values are taken over the last 20 ns, which start 70 ns after
* the 80 ns that the start-up must meet.
.param tstop = 180n

* ============================================================================
* Supplies and references
* ============================================================================

vdd   vdd   0  pwl(0 0 {tramp} {vdd})
iref  0     iref  20u
rref  iref  0     1meg

xtie  0 0 vdd vdd one zero sky130_fd_sc_hd__conb_1

* ============================================================================
* Cell, loaded as in the top level
* ============================================================================

* The dac at mid-code and the preamp auto-zeroing hang on nb. The baseband
* idles at vcm through 50 ohm, as in the start-up bench.
xbias iref vcm nb vdd 0 bias
xdac  bbp bbn gp gn one zero zero zero zero zero nb vdd 0 dac
xpre  ssn ssp one one op on nb vdd 0 preamp
bbp   bbps 0 v = v(vcm)
bbn   bbns 0 v = v(vcm)
rbp   bbps bbp 50
rbn   bbns bbn 50
rsp   ssp  0   1meg
rsn   ssn  0   1meg

* ============================================================================
* Run
* ============================================================================

.tran 20p {tstop} 0 50p
.save v(vdd) v(nb) v(vcm)

* A settling time is the last sample out of tolerance less the end of the
* supply ramp, against the mean over the last 20 ns.
.control
run

let samples = length(time)
let tlast   = time[samples-1]
let vfinal  = v(vdd)[samples-1]
let tsupply = vecmax((v(vdd) lt 0.999*vfinal)*time)
let tail    = time ge tlast - 20n

let wave_nb  = v(nb)
let wave_vcm = v(vcm)
let bias_start_ns = 0
foreach name nb vcm
  let wave   = wave_{$name}
  let final  = mean(wave*tail)/mean(tail)
  let out    = abs(wave - final) gt 1m
  let late   = 1e9*(vecmax(out*time) - tsupply)
  let settle = late*(late gt 0)
  let final_v = final
  echo "{$name}_final_v = $&final_v"
  echo "{$name}_settle_ns = $&settle"
  let bias_start_ns = bias_start_ns + (settle - bias_start_ns)*(settle gt bias_start_ns)
end
echo "bias_start_ns = $&bias_start_ns"
.endc

.end
