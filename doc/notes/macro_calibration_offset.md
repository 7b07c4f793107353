# Wires beside the sense path moved the calibration on the macro off the null

With nominal devices at ss, 1.98 V, 125 C and passives high, the system
bench on the extracted macro calibrated to code 35 and turned -57.3 dBc of
feedthrough before calibration into -28.7 dBc after it. With the top level
from its schematic and each block extracted alone it ends at code 32. The
search nulls the sense path's output, so anything that the macro's wiring
adds to that output, or to the decision on it, moves the code.

## Separating the wires

Copies of the extracted macro's netlist were run with couplings taken
out, each through the system bench at that corner with nominal devices
(`signoff sim` on scratch copies of `crossings/macro.toml`, 2026-12-25).

| Couplings taken out | Code | After calibration |
|---|---|---|
| none | 35 | -28.7 dBc |
| sp and sn to the preamp's nets (11) | 32 | -59.6 dBc |
| sp and sn to outp and outn | 34 | -31.3 dBc |
| lo to the sense's xp, xn, mp, mn and filter nodes | 34 | -32.9 dBc |
| the sense's inner nodes to outp and outn | 35 | -28.8 dBc |
| sp and sn to sense_en and the sense's own nets | 35 | -28.7 dBc |
| all of sp and sn but vss | 32 | -51.6 dBc |
| all of the preamp's nets to the rest of the macro | 32 | -59.6 dBc |

## Causes and mends, in the order found

1. sp reached the preamp's sn pin by 28 um of metal2 between the
   preamp's park and hold lines, which switch with az: 1.06 fF to park and
   0.74 fF to hold, against 0.09 fF and none on sn. Mend: sp comes down a
   riser that mirrors the sn riser about the preamp's axis and steps to
   its pin on metal4 over the phase lines. sp now has 0.20 and 0.16 fF,
   of which the preamp alone has 0.15 and 0.09 fF on that pin.
2. The system bench at tt then ended at code 31. Its sense and preamp
   outputs, read 1 ns before each strobe in a scratch copy, put the
   preamp's output at -17.8 mV with no sense input (-0.67 mV referred to
   the sense output, against +0.02 mV with the blocks alone). az ran on
   metal4 between op and on for 30 um, with 1.33 fF to op and 2.44 fF to
   on, and its falling edge comes a cycle before the strobe. A copy
   without those two couplings read +0.07 mV. Mend: az drops from its pad
   on metal3 under the op run and leaves east on metal2 below the
   preamp's outputs (0.11 and 0.15 fF now).
3. A scratch bench holding the code at 32 and then 40, with the preamp
   auto-zeroing throughout, then put the sense output's null 0.3 to 0.45
   LSB above the antenna's at the five corners. Without lo's couplings to
   the sense's inner nodes the two nulls lay 0.02 LSB apart. lo crossed the
   sense on metal3 over the upper heads of its resistors, with 0.223 fF
   to xn and 0.198 fF to xp. Mend: lo crosses on metal4 over a vss plate
   on metal3, open only around its two risers (0.091 and 0.087 fF now);
   the same bench then put the nulls 0.04 to 0.08 LSB apart at tt, ss_hot
   and ss, 1.98 V, 125 C.
4. Two more pairs were made alike, a plate from the comparator's vdd
   between the strobe's turn and the op run (strobe to op 0.105 fF, now
   0.063 fF, against 0.018 fF to on) and plates between the sense's outer
   tracks and the output runs (sp to outn 0.86 fF and sn to outp 0.53 fF,
   now 0.33 fF each to outn where both cross it). Neither moved a found
   code at the five corners.

## Where it ends

The system bench's code lines are now held at 32 and then 40 after the
window of its figures, and the post script gives the code that nulls the
antenna's 4 GHz line (null_code) and the found code less it (code_gap);
`make macro` runs it on the extracted macro, and doc/macro_runs.md holds
its tables. In `make macro` on 2026-12-25, after the mends, the search
ends at code 32 at tt, ss_cold and ff_cold (gap -0.06 to -0.10 LSB) and at
code 33 at ss_hot and at ss, 1.98 V, 125 C (gap 0.91 and 0.85 LSB, -39.1
and -39.5 dBc after calibration against -50.4 and -50.2 dBc before it). Its
21 fixed-seed samples (three at each of the four corners, nine at ss,
1.98 V, 125 C) end at -34.0 dBc or lower, and one of them leaves more than
it found (-42.8 dBc before, -34.0 dBc after). With mismatch the dac's steps
across its major carry differ from those above it, so a null below 32,
found from codes 32 and 40, reads only roughly: sample 7 at ss, 1.98 V,
125 C ends at code 28 with -49.5 dBc against a null read as 30.7.

What is left at the hot corners was read from the same scratch copies at
each strobe. During the search the sense output crosses zero about 0.4 LSB
above the antenna's null (32.5 against 32.1 at ss_hot), and at code 33
the sense output read +0.25 mV and the chain still raised the code, where
at tt +0.30 mV lowered it: the chain decides within the 0.35 mV that the
preamp_decisions row allows. With the blocks alone at ss_hot the sense
output at code 33 read +0.30 mV and the chain lowered the code, so the
blocks alone sit near the same edge. Neither part was mended here.
