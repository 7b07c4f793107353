# Sense switches too far from a substrate tap

The first drawn sense cell had one p+ tap, next to the divider switch xmref
at the lower right. Magic's DRC reported six LU.2 errors (n diffusion more
than 15 um from a p tap) on the sources and drains of the four sense
switches, which sit on the axis about 25 um away.

A tap is now placed over each switch stack, mirrored about the axis so that
both halves see the same substrate contact. The two taps are joined by a
metal1 line that runs out to both edges and down on metal2 to the vss plate
of the filter MIMs. Magic DRC and the kit's KLayout deck then report no
violation, and LVS matches:

    signoff run signoff/sense.toml --only drc,lvs,pex
