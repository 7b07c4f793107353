# Bias start-up row judged against an undrawn preamp

The first run of the bias configuration (`signoff run signoff/bias.toml -j 2`)
failed its one row, bias_start_up, although every corner settled within
55 ns. The start-up bench loads nb with the preamp as the top level does, and
the configuration listed the preamp as a cell with no layout. signoff then
counts the row as met on the schematic only, which is a failure in a
configuration of kind analog.

The preamp was then left out of the configuration, and the bench included
its schematic itself, as the decision bench of the comparator does. Now that
the preamp is drawn, the configuration lists it with its layout and the
bench no longer includes the schematic. With bias, dac and preamp extracted
the row reads 41.5 ns at tt and 54.9 ns at ss_cold, the worst corner
(`signoff run signoff/bias.toml -j 2` on 2026-12-24).
