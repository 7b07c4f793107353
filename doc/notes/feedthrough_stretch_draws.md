# Feedthrough after calibration missed the stretch row at ss_hot

The CI run of 07e006f read -34.1 and -31.2 dBc after calibration in ss_hot
samples 1 and 2 (codes 27 and 33), against -41.7 dBc at worst in the run
before. The binding row of -25 dBc held. The feedthrough before
calibration repeated to 0.1 dB, so the pair and DAC draws were the same in
both runs. The sense cell had gained 25 devices (the divider that holds
vref while off, and a switch in its upper leg), and mismatch is drawn in
the order in which the instances are expanded. The sense, preamplifier and
comparator draws of each sample had therefore changed.

A scratch copy of the top level with the sense instance moved after the
preamplifier and comparator, so that those two blocks get the draws of the
earlier runs while the new sense cell gets new ones, was run at ss_hot
(`signoff sim signoff/caeltone.toml system --corner ss_hot --samples 2`,
2026-12-23). Sample 1 ended at code 29 with -46.3 dBc and sample 2 at code
36 with -42.1 dBc, with the feedthrough before calibration at -28.6 and
-28.2 dBc as before.

The new sense cell calibrates as well as the old one with the earlier
preamplifier and comparator draws. The chain error budget of one LSB is
exceeded for some draws of those two blocks at ss_hot, by one to two and a
half LSB. That margin is not mended. The preamplifier's auto-zero residual
and the comparator's offset over the preamplifier's gain should be
re-budgeted against mismatch at ss_hot, with more samples than the three a
corner of the CI run.

## 1. Where the chain error comes from

The preamplifier and comparator alone made no wrong decision at +/-0.35 and
+/-5 mV in 8 mismatch samples at ss_hot (`signoff sim
signoff/caeltone.toml decide --corner ss_hot --samples 8`, 2026-12-23). The
preamplifier output at +/-0.35 mV read 5.96 to 11.0 mV against 8.5 mV
nominal, well clear of the comparator's offset sigma near 2 mV.

A scratch copy of the sense testbench read, beside the sense output at
codes 31, 32 and 33, the 4 GHz phasor of the antenna voltage, so that the
code where the sense output crosses zero could be compared with the code
that nulls the antenna (both extrapolated linearly from the three codes).
The antenna phasor lay within 4 deg of the phasor of one LSB in every
sample, so the DAC can null the antenna to 0.2 to 0.3 LSB. The sense null
lay from -0.42 to +1.16 LSB from the antenna null in 6 samples at ss_hot
and from -0.65 to +0.90 LSB in 4 samples at tt, with mixer, dac and sense
extracted. That is an offset of up to 0.54 mV at the sense output, ahead
of the preamplifier, where its auto-zero cannot remove it. On schematics
(other draws) it reached -3.1 to +2.6 LSB in 4 samples, and LO switches of
4 um in place of 2 um made it larger in each of them (-1.5 to +4.6 LSB),
so threshold mismatch of the LO switches is not its main source. The runs
do not separate the coupling MIMs, bias resistors, filter capacitors and
the preamplifier's input.

With the comparator drawn and extracted, its devices get new draws. ss_hot
samples 1 to 3 then ended at codes 28, 34 and 30 with -42.3, -35.5 and
-39.4 dBc, with the feedthrough before calibration as before (`signoff sim
signoff/caeltone.toml system --corner ss_hot --samples 3`, 2026-12-23).
Samples 1 and 2 each moved by one code towards the null. The last
decisions are taken on a fraction of an LSB, so the comparator's residual
offset moves the final code by one LSB from draw to draw, and the sense
offset of up to about one LSB adds to it. Holding the stretch row in every
draw needs the sense offset halved, for example by chopping the sense
inputs between two slot halves. That is not built.

## 2. Bias and preamp drawn

In the CI run of 4fd9f46, with bias and preamp extracted, every sample
drew again, because the draws follow the order in which the instances
expand. ss_hot sample 1 ended at mid-code with -31.7 dBc, where the
feedthrough read -31.6 dBc before calibration, so the search kept the code
that it started from and the sense path's null lay about one LSB from the
antenna's. The other 11 samples ended at -35.4 dBc or lower.

## 3. Fingers merged

In the CI run of dab223a every drawn block was simulated with its parallel
fingers merged into one instance each (note on extracted fingers and run
time), so every sample drew again. ss_hot sample 1 ended at code 37 with
-31.94 dBc after calibration, against -29.76 dBc before it, and the other
11 samples at -38.2 dBc or lower (ss_hot samples 2 and 3 at codes 29 and 30
with -49.3 and -39.2 dBc). The binding row of -25 dBc held in all 12.
