# Preamp divider strips off the 5 nm grid

The first `signoff run signoff/preamp.toml --only drc,lvs` of the drawn preamp
failed Magic's licon.1c + li.5 rule at the upper head of all six divider
strips, while the 0.35 um common-mode strips passed. The upper divider
resistor was drawn as four strips of 13.6875 um, a quarter of 54.75 um, so
each body end fell halfway between two 5 nm grid points. The body, the head
and the contact slot were rounded apart, and Magic read the contact as too
short for the resistor.

The strips are now 13.69, 13.69, 13.69 and 13.68 um long, which keeps the
54.75 um sum on the grid. The shared implant window of the 0.35 um strips
also no longer covers the divider strips, which keep their own. Magic and
the KLayout deck are clean, and LVS merges the four strips back into one
resistor of 54.75 um.
