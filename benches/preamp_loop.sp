preamp loop gain while auto-zeroing
* ----------------------------------------------------------------------------
* preamp_loop.sp      Preamp stability in its auto-zero connection
* ----------------------------------------------------------------------------

.option num_threads=1

* ============================================================================
* Supply and bias
* ============================================================================

vdd   vdd   0  {vdd}

* bench reference until the bias cell drives nb
vref  vref  0  {vdd}
iref  vref  nb 2.5u
xnb   nb    nb 0 0 sky130_fd_pr__nfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Sense filter
* ============================================================================

vcm   cm    0  0.5
xrfp  cm    sp 0 sky130_fd_pr__res_high_po w=0.35 l=20
xrfn  cm    sn 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcfp  sp    0  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfn  sn    0  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* ============================================================================
* Preamp auto-zeroing, comparator in reset
* ============================================================================

vaz   az     0 {vdd}
ven   en     0 {vdd}
vst   strobe 0 0

xpre  sp sn az en op on nb vdd 0 preamp
xcmp  op on strobe q vdd 0 comparator

* The hold switches close the loop inside the preamp, so it cannot be cut
* here. A differential test current goes into the outputs, and the loop gain
* is the return ratio of the input pair, gm vg / (i - gm vg), from the gate
* voltage it produces. An inductor break at the pair gates on a copy of the
* cell agrees within 1 dB and 1 deg at tt.
iinp  0 op dc 0 ac 0.5
iinn  0 on dc 0 ac 0.5 180

.nodeset v(q)=0

.control
op
let gm_pair = @m.xpre.xmin.msky130_fd_pr__pfet_01v8[gm]

ac dec 20 1k 10g
let gm   = op1.gm_pair
let vg   = v(xpre.gn) - v(xpre.gp)
let loop = gm*vg/(1 - gm*vg)
let mag_loop   = mag(loop)
let db_loop    = db(loop)
let phase_loop = 180/pi*cph(loop)

meas ac loop_gain_db find db_loop at=1k
meas ac ugf_hz when mag_loop=1 fall=1
meas ac phase_ugf find phase_loop at=ugf_hz
let pm = 180 + phase_ugf

echo "pm_deg = $&pm"
.endc

.end
