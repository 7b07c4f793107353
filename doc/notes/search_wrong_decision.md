# Search settles at code 15 on a pair with no offset

The system bench at tt (`signoff sim signoff/caeltone.toml system --corner tt
--samples 0`, after the DAC was rebuilt of equal fingers) ended with code 15
and -13.7 dBc of feedthrough, against -64.0 dBc before calibration. Bit 5 and
bit 4 were cleared and bits 3 to 0 kept. The decisions at codes 8, 12, 14 and
15 were right for a sense level below zero, but the decision at code 16,
where the sense output sits about 12 mV below zero, was wrong.

The cause is not found yet. The sense bench reads 0.75 mV per LSB with the
right sign, so the suspects are the preamp's recovery from the first large
input step and the comparator's decision at the strobe. A debug run that
writes sp, sn, op, on, cmp and strobe over the first two slots was started
and not finished. The row lo_feedthrough stays pending until this is mended.
