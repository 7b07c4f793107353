# Lower substrate tap of the mixer joined only through the substrate

The first mixer layout passed both DRC decks, but netgen LVS stopped on the
tail switch with the message that a device reached the rest of its net only
through the well or substrate.

The pair row has a p+ tap strip above and below it. The vss label and the
dummies sit on the upper strip, while the sources of the tail switch and the
lower tuning MIM go down to the lower strip. Nothing joined the two strips in
metal, so the lower vss pieces met the labelled net only through the p
substrate.

Both strips are now joined by a metal1 column at each end of the row. The left
column also takes the outer source strip of the tail switch. LVS then matched
15 devices and 8 ports.
