preamp_start: common-mode start-up of the auto-zeroing preamp
* ----------------------------------------------------------------------------
* preamp_start.sp      Preamp output common mode after the supply ramp
* ----------------------------------------------------------------------------

.param tramp = 10n

* ============================================================================
* Supply and bias
* ============================================================================

vdd   vdd   0  pwl(0 0 {tramp} {vdd})

* bench reference in place of the bias cell, 1.25 uA/um at L = 4
vref  vref  0  pwl(0 0 {tramp} {vdd})
iref  vref  nb 2.5u
xnb   nb    nb 0 0 sky130_fd_pr__nfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Sense filter at its bias
* ============================================================================

vcm   fs   0   pwl(0 0 {tramp} 0.5)
xrfp  fs   sp  0 sky130_fd_pr__res_high_po w=1 l=11
xrfn  fs   sn  0 sky130_fd_pr__res_high_po w=1 l=11
xcfp  sp   0   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcfn  sn   0   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cwsp  sp   0   10f
cwsn  sn   0   10f

* ============================================================================
* Enable and auto-zero from reset
* ============================================================================

vhi   his  0   pwl(0 0 {tramp} {vdd})
rhi   his  hir 50
xbaz  hir  0  0  vdd  vdd  az      sky130_fd_sc_hd__buf_2
xbse  hir  0  0  vdd  vdd  en      sky130_fd_sc_hd__buf_2
cwaz  az      0  10f
cwse  en      0  10f

* comparator held in reset
vst   strobe  0  0

xpre  sp sn az en op on nb vdd 0 preamp
xcmp  op on strobe q vdd 0 comparator

* ============================================================================
* Run
* ============================================================================

.options num_threads=1
.tran 50p 800n
.save v(op) v(on) v(nb)

.control
run

* The final value is taken at the end of the run. The settling time counts
* from the end of the supply ramp to the last exit from a 5 mV band.
let cm = (v(op) + v(on))/2
meas tran cm_end_v find cm at=795n
let error = abs(cm - cm_end_v)
meas tran cm_exit when error=5m cross=last
meas tran nb_final_v find v(nb) at=795n
meas tran cm_peak_v max cm from=10n to=795n
let cm_settle_ns = (cm_exit - 10n)*1e9
echo "cm_settle_ns = $&cm_settle_ns"
let cm_final_v = cm_end_v
echo "cm_final_v = $&cm_final_v"
.endc

.end
