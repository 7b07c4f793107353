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
