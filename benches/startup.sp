* startup: settling after a supply ramp, and the sense path's wake
* ----------------------------------------------------------------------------
* startup.sp      Start-up and sense wake, code held at 48
* ----------------------------------------------------------------------------

.include package.spice
.include ../circuits/caeltone.spice

.param flo    = 4e9
.param tramp  = 10n
* The final values are taken over the last 20 ns, which start 70 ns after
* the 80 ns that every start-up time must meet.
.param tstop  = 180n

* sense_en and az rise from ton over tedge, with the supply in the first run
.param ton    = 1f
.param tedge  = {tramp}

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

* code 48, sense path auto-zeroing once sense_en is up, comparator in reset
ven   ens  0 pwl(0 0 {ton} 0 {ton + tedge} {vdd})
ren   ens  enr 50

xtie  0    0 vdd vdd one zero sky130_fd_sc_hd__conb_1
xb5   one  0 0 vdd vdd d5       sky130_fd_sc_hd__buf_2
xb4   one  0 0 vdd vdd d4       sky130_fd_sc_hd__buf_2
xb3   zero 0 0 vdd vdd d3       sky130_fd_sc_hd__buf_2
xb2   zero 0 0 vdd vdd d2       sky130_fd_sc_hd__buf_2
xb1   zero 0 0 vdd vdd d1       sky130_fd_sc_hd__buf_2
xb0   zero 0 0 vdd vdd d0       sky130_fd_sc_hd__buf_2
xbse  enr  0 0 vdd vdd sense_en sky130_fd_sc_hd__buf_2
xbaz  enr  0 0 vdd vdd az       sky130_fd_sc_hd__buf_2
xbst  zero 0 0 vdd vdd strobe   sky130_fd_sc_hd__buf_2

* wire loads
cwd5  d5       0 10f
cwd4  d4       0 10f
cwd3  d3       0 10f
cwd2  d2       0 10f
cwd1  d1       0 10f
cwd0  d0       0 10f
cwse  sense_en 0 10f
cwaz  az       0 10f
cwst  strobe   0 10f
cwcm  cmp      0 5f

* ============================================================================
* Device and package
* ============================================================================

xdut vdd 0 lo bbp bbn outp outn iref vcm d5 d4 d3 d2 d1 d0
+ sense_en az strobe cmp caeltone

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
.tran 0.5p {tstop} 0 10p
.save v(vdd) v(xdut.nb) v(vcm) v(iref) v(xdut.xsense.vref) v(xdut.gp) v(xdut.gn)
+ v(xdut.sp) v(xdut.sn) v(sense_en) v(xdut.op) v(xdut.on)
+ v(xdut.xpre.xcore_vr) v(xdut.xpre.xcore_platep) v(xdut.xpre.xcore_platen)

* Every node is judged at the start of each LO period, which is a transient
* breakpoint, so the 4 GHz ripple is seen at one phase only. The final value
* is the mean of those samples over the last 20 ns, and a settling time is
* the last sample out of tolerance less the end of the supply ramp.
.control
run

let samples = length(time)
let tlast   = time[samples-1]
let vfinal  = v(vdd)[samples-1]
let tsupply = vecmax((v(vdd) lt 0.999*vfinal)*time)
let phase   = time/250p - floor(time/250p + 0.5)
let strobe  = abs(phase) lt 1e-4
let tail    = strobe and (time ge tlast - 20n)
let ntail   = mean(tail)*samples
echo "strobe_samples = $&ntail"

* waveforms and tolerances by name
let wave_nb    = v(xdut.nb)
let wave_vcm   = v(vcm)
let wave_vref  = v(xdut.xsense.vref)
let wave_iref  = v(iref)
let wave_gate  = v(xdut.gp) - v(xdut.gn)
let wave_sense = v(xdut.sp) - v(xdut.sn)
let tol_nb     = 1m
let tol_vcm    = 1m
let tol_vref   = 1m
let tol_iref   = 1m
let tol_gate   = 0.12m
let tol_sense  = 0.12m

* too few strobe samples means the phase test failed, so every figure fails
foreach name nb vcm vref iref gate sense
  let wave  = wave_{$name}
  let final = mean(wave*tail)/mean(tail)
  let out   = strobe and (abs(wave - final) gt tol_{$name})
  let late  = 1e9*(vecmax(out*time) - tsupply)
  let settle = late*(late gt 0) + 1000*(ntail lt 60)
  echo "{$name}_settle_ns = $&settle"
end

let final = mean(wave_gate*tail)/mean(tail)
let gate_final_mv = 1000*final
echo "gate_final_mv = $&gate_final_mv"

* ============================================================================
* Wake
* ============================================================================

* The second run keeps sense_en and az low through the supply ramp, as
* they are after a calibration, and raises them once the bias has settled.
* The filter, the storage plates and the preamplifier's gates float while
* the sense path is off and leak towards vss over a long off time, so they
* start from the ramp near 0 V here. That is the slow case, because they
* then draw their whole charge through the sense path.
alterparam ton   = 110n
alterparam tedge = 0.2n
reset
tran 0.5p 260n 0 10p

let samples = length(time)
let tlast   = time[samples-1]
let vfinal  = v(vdd)[samples-1]
let twake   = vecmax((v(sense_en) lt 0.5*vfinal)*time)
let phase   = time/250p - floor(time/250p + 0.5)
let strobe  = abs(phase) lt 1e-4
let tail    = strobe and (time ge tlast - 20n)
let ntail   = mean(tail)*samples
let wake_edge_ns = 1e9*twake
echo "wake_edge_ns = $&wake_edge_ns"

* Ready means vref, the sense output and its common mode, the plate
* reference vr with both plates on it, and the preamplifier's output
* common mode, each settled as at power-up.
let wave_vref   = v(xdut.xsense.vref)
let wave_sense  = v(xdut.sp) - v(xdut.sn)
let wave_common = (v(xdut.sp) + v(xdut.sn))/2
let wave_vr     = v(xdut.xpre.xcore_vr)
let wave_plates = (v(xdut.xpre.xcore_platep) + v(xdut.xpre.xcore_platen))/2
let wave_output = (v(xdut.op) + v(xdut.on))/2
let tol_vref    = 1m
let tol_sense   = 0.12m
let tol_common  = 1m
let tol_vr      = 1m
let tol_plates  = 1m
let tol_output  = 5m

* A sense_en edge before 100 ns, or too few strobe samples, fails all.
let wake_ns = 0
foreach name vref sense common vr plates output
  let wave  = wave_{$name}
  let final = mean(wave*tail)/mean(tail)
  let out   = strobe and (abs(wave - final) gt tol_{$name})
  let late  = 1e9*(vecmax(out*time) - twake)
  let settle = late*(late gt 0) + 1000*(ntail lt 60) + 1000*(twake lt 100n)
  echo "wake_{$name}_ns = $&settle"
  let wake_ns = wake_ns + (settle - wake_ns)*(settle gt wake_ns)
end
echo "wake_ns = $&wake_ns"
.endc
.end
