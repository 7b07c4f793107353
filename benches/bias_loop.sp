* bias_loop: margins of the nb buffer and the replica loop
* ----------------------------------------------------------------------------
* bias_loop.sp      Broken-loop margins of the bias cell
* ----------------------------------------------------------------------------

.option num_threads=1

* ============================================================================
* Supplies and references
* ============================================================================

vdd   vdd   0  {vdd}
iref  0     iref  20u
rref  iref  0     1meg
iref2 0     iref2 20u
rref2 iref2 0     1meg

xtie  0 0 vdd vdd one zero sky130_fd_sc_hd__conb_1

* ============================================================================
* Whole cell, for the operating point that the breaks must match
* ============================================================================

xref  iref2 vcm2 nb2 vdd 0 bias
xdac2 b2p b2n g2p g2n one zero zero zero zero zero nb2 vdd 0 dac
xpre2 s2n s2p one one o2p o2n nb2 vdd 0 preamp
bb2p  b2ps 0 v = v(vcm2)
bb2n  b2ns 0 v = v(vcm2)
rb2p  b2ps b2p 50
rb2n  b2ns b2n 50
rs2p  s2p  0   1meg
rs2n  s2n  0   1meg

* ============================================================================
* Core with both loops open, loaded as in the top level
* ============================================================================

* Each break is a Middlebrook double injection: a series voltage source from
* the return side to the forward side, and a current source into the
* forward side.
xcore iref vcm nb vdd 0 fgate grep rgate bias_core
xdac  bbp bbn gp gn one zero zero zero zero zero nb vdd 0 dac
xpre  ssn ssp one one op on nb vdd 0 preamp
bbp   bbps 0 v = v(vcm2)
bbn   bbns 0 v = v(vcm2)
rbp   bbps bbp 50
rbn   bbns bbn 50
rsp   ssp  0   1meg
rsn   ssn  0   1meg

* nb buffer, reference drain to follower gate
vbnb  fgate iref  dc 0 ac 1
iinb  0     fgate dc 0 ac 0

* replica loop, gate path to replica gate
vbcm  rgate grep  dc 0 ac 0
iicm  0     rgate dc 0 ac 0

* ============================================================================
* Analysis
* ============================================================================

* Four AC runs: voltage and current injection into the nb buffer, then into
* the replica loop. With Tv = -v(return)/v(forward) and
* Ti = -i(return)/i(forward), the loop gain is (Tv Ti - 1)/(Tv + Ti + 2).
.control
op
let op_error = abs(v(nb) - v(nb2)) + abs(v(vcm) - v(vcm2))
echo "nb_v = $&v(nb)"
echo "vcm_v = $&v(vcm)"
echo "bias_op_error_v = $&op_error"

ac dec 40 1k 10g
alter @vbnb[acmag] = 0
alter @iinb[acmag] = 1
ac dec 40 1k 10g
alter @iinb[acmag] = 0
alter @vbcm[acmag] = 1
ac dec 40 1k 10g
alter @vbcm[acmag] = 0
alter @iicm[acmag] = 1
ac dec 40 1k 10g

* nb buffer
let tv_nb = -ac1.v(iref)/ac1.v(fgate)
let ib_nb = -ac2.i(vbnb)
let ti_nb = -ib_nb/(1 + ib_nb)
let t_nb  = (tv_nb*ti_nb - 1)/(tv_nb + ti_nb + 2)

* replica loop
let tv_cm = -ac3.v(grep)/ac3.v(rgate)
let ib_cm = -ac4.i(vbcm)
let ti_cm = -ib_cm/(1 + ib_cm)
let t_cm  = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)

setplot ac4
let mag_nb   = mag(t_nb)
let mag_cm   = mag(t_cm)
let phase_nb = 180/pi*cph(t_nb)
let phase_cm = 180/pi*cph(t_cm)
meas ac gain_nb find mag_nb at=1k
meas ac gain_cm find mag_cm at=1k
meas ac ugf_nb_hz when mag_nb=1 fall=1
meas ac ugf_cm_hz when mag_cm=1 fall=1
meas ac phase_ugf_nb find phase_nb at=ugf_nb_hz
meas ac phase_ugf_cm find phase_cm at=ugf_cm_hz
let pm_nb_deg  = 180 + phase_ugf_nb
let pm_vcm_deg = 180 + phase_ugf_cm

* A core that has left the cell's operating point measures nothing.
if op1.op_error > 1e-3
  let pm_nb_deg  = 0
  let pm_vcm_deg = 0
end
echo "loop_gain_nb = $&gain_nb"
echo "loop_gain_vcm = $&gain_cm"
let ugf_nb_mhz  = ugf_nb_hz/1e6
let ugf_vcm_mhz = ugf_cm_hz/1e6
echo "ugf_nb_mhz = $&ugf_nb_mhz"
echo "ugf_vcm_mhz = $&ugf_vcm_mhz"
echo "pm_nb_deg = $&pm_nb_deg"
echo "pm_vcm_deg = $&pm_vcm_deg"
.endc

.end
