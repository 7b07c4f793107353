# Overlapping via arrays on the macro's vdd trunk

With the bias placed, the first run of

    signoff run signoff/macro.toml -j 2 --only drc,lvs,pex,lef

failed the kit's KLayout deck with 90 via3.1_b and 45 via3.2 errors on the
vdd trunk, and both decks with a metal4 spacing error at the nb landing on the
dac.

The dac's vdd strap and the strap to the east blocks each dropped their own
via3 array onto the trunk. The two straps overlap there, so the arrays fell
on each other off their common grid and merged into long, close cuts. The dac
strap now ends on the wider east strap, which alone carries the cuts.

The nb wire reaches the dac's nb bus on metal4, and its via from metal3 sits
0.2 um from the bbp feed, which rose from the resistor head at the head's full
0.6 um width. The feed is now 0.4 um wide above the head, and the next run
reported no DRC error in either deck.
