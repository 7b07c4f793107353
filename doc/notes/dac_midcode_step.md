# Two-LSB step at mid-code of the DAC

The sense bench at tt read 0.77 mV for the step from code 32 to 33 and
1.60 mV for the step from 31 to 32. The system bench then settled at code 31
on a pair with no offset and left -32 dBc of feedthrough.

The binary units were scaled by finger width (0.42 um for bit 0, 3.36 um
fingers for bit 5). Narrow-width effects made the small fingers carry a
different current per micron, so the lower five bits together missed bit 5
by about one LSB.

Every bit was then built of the same 0.42/16 finger, repeated with nf, and
the sense bench at tt read 0.747 and 0.750 mV for the two steps. The units
are now single-finger instances, because the corner models shift grouped
fingers by their total width (see dac_unit_corner_grouping.md).
