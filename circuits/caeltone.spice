* ----------------------------------------------------------------------------
* caeltone.spice      Caeltone upconverter top level
* ----------------------------------------------------------------------------

.subckt caeltone vdd vss lo bbp bbn outp outn iref vcm d5 d4 d3 d2 d1 d0
+ sense_en az strobe cmp

xmixer bbp bbn gp gn lo outp outn vss mixer
xbias  iref vcm nb vdd vss bias
xdac   bbp bbn gp gn d5 d4 d3 d2 d1 d0 nb vdd vss dac
xsense outp outn lo sense_en sp sn vdd vss sense

* A higher code raises sp - sn, and cmp high must raise the code, so the
* sense outputs cross over at the preamp input.
xpre   sn sp az sense_en op on nb vdd vss preamp
xcmp   op on strobe cmp vdd vss comparator

.ends caeltone
