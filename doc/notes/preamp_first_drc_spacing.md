# Preamp phase logic notches and the isolated plate pad

The same first DRC run of the drawn preamp reported three more faults. The
enb via pad sat on the drain jog of the xin inverter, and the en pad beside
the narrow stack on the xin gate link, which left notches under the metal2
and metal3 spacing. The metal1 to metal4 pad that takes each storage plate
up from its switches held only 0.16 um2 of metal3, under the 0.24 um2
minimum.

The enb pad moved 0.7 um up the riser, the en jog is now as tall as the
stack it meets, and the plate pads are 0.5 um square. The next run was clean
in Magic and in the KLayout deck.
