# Drawn preamp plates settle late on the sense path's wake

With the preamp drawn and extracted, the start-up bench at ss_hot
(`signoff sim signoff/caeltone.toml startup --corner ss_hot`) read
start_up_wake at 102.1 ns against its limit of 100 ns. The storage plates
were the last node (wake_plates_ns), against 86.6 ns on the schematic with
its estimated wire loads in the same bench.

A scratch copy of the bench wrote the plates' common mode and vr after
sense_en rose. In both netlists the plates overshoot their final level as
the preamplifier outputs come up and pull the pair gates with them through
the storage MIMs, and then decay onto vr with a time constant near 24 ns.
The drawn plates start further off, 45 mV above their final level 10 ns
after the edge against 29 mV on the schematic, because the extraction puts
about 58 fF on each plate and 76 fF on each pair gate (the schematic held
30 fF and 5 fF). The pair gates sit on the MIMs' bottom plates.

The vr divider was scaled to three quarters of its resistance at the same
ratio (41.06 and 15.3 um strips in place of 54.75 and 20.4 um), so vr
holds the plates harder while the sense path is on. The divider draws
about 25 uA more while sense_en is high and nothing after calibration. The
same bench then read 91.6 ns at ss_hot, with the sense output's common
mode (90.8 ns) next in line.
