# DAC ring dummies on the right-hand column with open gates

The first extraction of the drawn DAC did not match its schematic. netgen
counted 33 groups of nfet_01v8 in the layout against 26, and the unmatched
nets were seven gates, one in each row, all on the right-hand column of ring
dummies. A unit's gate contact sits beside its diffusion, and each row's vss
rail on metal1 stopped at the last drain strap, so the strap from that
dummy's gate contact down to the rail ended in the open.

The rail now runs past the gate contact of the last column, and LVS matches
with every dummy's gate, drain and source on vss.
