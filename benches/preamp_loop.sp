preamp loop gains while auto-zeroing
* ----------------------------------------------------------------------------
* preamp_loop.sp      Preamp differential and common-mode loop margins
* ----------------------------------------------------------------------------

.option num_threads=1

* ============================================================================
* Supply and bias
* ============================================================================

vdd   vdd   0  {vdd}

* bench reference in place of the bias cell, 1.25 uA/um at L = 4
vref  vref  0  {vdd}
iref  vref  nb 2.5u
xnb   nb    nb 0 0 sky130_fd_pr__nfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Sense filter
* ============================================================================

vcm   cm    0  0.5
xrfp  cm    sp 0 sky130_fd_pr__res_high_po w=1 l=11
xrfn  cm    sn 0 sky130_fd_pr__res_high_po w=1 l=11
xcfp  sp    0  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcfn  sn    0  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ============================================================================
* Preamp auto-zeroing, comparator in reset
* ============================================================================

vaz   az     0 {vdd}
ven   en     0 {vdd}
vst   strobe 0 0

* whole cell, for the operating point that the breaks must match
xref  sp sn az en refp refn nb vdd 0 preamp
xrefc refp refn strobe refq vdd 0 comparator

* The core with both breaks open. Each break is a Middlebrook double
* injection: a series voltage source from the return side to the forward
* side, and a current source into the forward side.
xpre  sp sn az en op on nb vdd 0 gp gn hp hn jn tg preamp_core
xcmp  op on strobe q vdd 0 comparator

* differential break, hold switch to pair gate, driven in antiphase
vbp   gp  hp  dc 0 ac 0.5
vbn   gn  hn  dc 0 ac 0.5 180
iip   0   gp  dc 0 ac 0
iin   0   gn  dc 0 ac 0

* common-mode break, sense junction to tail gate
vbc   tg  jn  dc 0 ac 0
iic   0   tg  dc 0 ac 0

.nodeset v(q)=0 v(refq)=0

* ============================================================================
* Analysis
* ============================================================================

* Four AC runs: differential voltage and current injection, then common-mode
* voltage and current injection. With Tv = -v(return)/v(forward) and
* Ti = -i(return)/i(forward), the loop gain is (Tv Ti - 1)/(Tv + Ti + 2).
.control
op
let op_error  = abs(v(op) - v(refp)) + abs(v(on) - v(refn))
let out_cm    = (v(op) + v(on))/2
echo "preamp_out_cm_v = $&out_cm"
echo "preamp_op_error_v = $&op_error"

ac dec 40 10k 10g
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @iip[acmag] = 0.5
alter @iin[acmag] = 0.5
alter @iin[acphase] = 180
ac dec 40 10k 10g
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vbc[acmag] = 1
ac dec 40 10k 10g
alter @vbc[acmag] = 0
alter @iic[acmag] = 1
ac dec 40 10k 10g

* differential loop
let tv_diff = -(ac1.v(hp) - ac1.v(hn))/(ac1.v(gp) - ac1.v(gn))
let ib_diff = -(ac2.i(vbp) - ac2.i(vbn))
let ti_diff = -ib_diff/(1 + ib_diff)
let t_diff  = (tv_diff*ti_diff - 1)/(tv_diff + ti_diff + 2)

* common-mode loop
let tv_cm = -ac3.v(jn)/ac3.v(tg)
let ib_cm = -ac4.i(vbc)
let ti_cm = -ib_cm/(1 + ib_cm)
let t_cm  = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)

setplot ac4
let mag_diff   = mag(t_diff)
let mag_cm     = mag(t_cm)
let phase_diff = 180/pi*cph(t_diff)
let phase_cm   = 180/pi*cph(t_cm)
meas ac gain_diff find mag_diff at=10k
meas ac gain_cm   find mag_cm   at=10k
meas ac ugf_diff_hz when mag_diff=1 fall=1
meas ac phase_ugf_diff find phase_diff at=ugf_diff_hz
let pm_diff = 180 + phase_ugf_diff

* The common-mode loop gain is near 1, so a loop that never reaches unity
* is counted as 180 deg rather than left to a failed measure.
let pm_cm = 180
if gain_cm > 1
  meas ac ugf_cm_hz when mag_cm=1 fall=1
  meas ac phase_ugf_cm find phase_cm at=ugf_cm_hz
  let pm_cm = 180 + phase_ugf_cm
end

* A broken core that has left the cell's operating point measures nothing.
let pm = pm_diff
if pm_cm < pm_diff
  let pm = pm_cm
end
if op1.op_error > 1e-3
  let pm = 0
end
echo "loop_gain_diff = $&gain_diff"
echo "loop_gain_cm = $&gain_cm"
echo "pm_diff_deg = $&pm_diff"
echo "pm_cm_deg = $&pm_cm"
echo "pm_deg = $&pm"
.endc

.end
