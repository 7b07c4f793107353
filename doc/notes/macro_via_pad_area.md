# Metal3 area of the narrow via pads at the comparator and az

With the preamp wired, the run of

    signoff run signoff/macro.toml -j 2 --only drc,lvs,pex,lef

matched LVS but failed met3.6 (minimum metal3 area, 0.24 um2) in both decks at
three pads: the two where op and on drop from metal4 onto the comparator
inputs, and the one where az drops to its metal2 line past the bias.

Each pad was a metal2 to metal4 stack only 0.4 um square, so its metal3 island
held 0.16 um2. The comparator pads are now 0.5 by 0.6 um and the az pad 0.5 by
0.65 um, and the next run reported no DRC error.
