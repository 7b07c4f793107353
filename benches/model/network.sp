* model network: output admittance of the chip and its noise
* ----------------------------------------------------------------------------
* network.sp      Output admittance and noise at the drains
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @PACKAGE@
.include @TOP@

* ============================================================================
* Supplies and references
* ============================================================================

vdd  vdd  0 {vdd}
vpkg vpkg 0 {vdd}
iref 0 iref 20u
rref iref 0 1meg

* LO held at a rail through its 50 ohm, set by the run below
vlo  los 0 {vdd}
rlo  los lo 50

* baseband idle at vcm, with a differential AC source for the gate transfer
bbp  bbpc 0 v = v(vcm)
bbn  bbnc 0 v = v(vcm)
vap  bbps bbpc dc 0 ac 0
van  bbns bbnc dc 0 ac 0 180
rbp  bbps bbp 50
rbn  bbns bbn 50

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

* The antenna is noiseless here, so the noise run gives what the chip
* delivers into it.
rant  antp antn 100 noisy=0

* unit differential current into the drains
iinj  outn outp dc 0 ac 1

* ============================================================================
* Run
* ============================================================================

* KLU gives wrong .noise results, so the sparse solver is used.
.options num_threads=1 sparse

.control
set filetype=ascii
ac lin 61 3e9 6e9
let zdrain = (v(outp) - v(outn))/2
let zant   = (v(antp) - v(antn))/2
wrdata network_on.txt zdrain zant
noise v(antp,antn) iinj lin 1 4.5e9 4.5e9
setplot noise1
wrdata noise_on.txt onoise_spectrum
alter iinj acmag = 0
alter vap acmag = 0.5
alter van acmag = 0.5
ac dec 20 1e6 1e10
let hgate = v(xdut.gp) - v(xdut.gn)
wrdata gate_on.txt hgate
alter vlo dc = 0
ac dec 20 1e6 1e10
let hgate = v(xdut.gp) - v(xdut.gn)
wrdata gate_off.txt hgate
alter iinj acmag = 1
alter vap acmag = 0
alter van acmag = 0
ac lin 61 3e9 6e9
let zdrain = (v(outp) - v(outn))/2
let zant   = (v(antp) - v(antn))/2
wrdata network_off.txt zdrain zant
.endc
.end
