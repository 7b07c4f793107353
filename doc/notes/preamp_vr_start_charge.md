# Preamplifier plates held the sense output off at start-up

Run to 500 ns instead of 250 ns, the startup bench at ss_cold read vref
settling at 411 ns and the sense output at 143 ns, against 80 ns. A scratch
copy that saved vref, sp, sn, xp and ep showed all of them still creeping up
with a time constant near 130 ns long after nb and vcm had settled.

The cause was the preamplifier's plate reference. During auto-zero the two
1 pF plates sit on vr, which was fed from sp and sn through 50 kohm a side.
Their start-up charge came through the sense filter and the bias resistors,
so the sense output, and vref behind it, followed vr's own 50 ns to 70 ns
time constant. A quarter of the sense divider's resistance and wider sense
switches alone gave 267 ns for vref and 142 ns for the sense output.

vr now comes from a divider of its own near the sense common mode (5 kohm,
cut by en). The sense divider has about a quarter of its resistance (2.6
kohm, drawn in six pieces) and the LO and enable switches are 2 um wide. In
scratch copies on the schematic, vref still read 83 ns at ss_hot without the
wider switches, and 145 ns without the lower divider. With all three, the
start-up bench read vref within 72.8 ns and the sense output within 74.5 ns
at the four corners, both worst at ss_hot (`signoff sim
signoff/caeltone.toml startup --corner tt,ss_cold,ss_hot,ff_cold --samples
0` on 2026-12-23, with mixer, dac and sense extracted).
