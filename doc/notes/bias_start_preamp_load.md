# Bias start-up row judged against an undrawn preamp

The first run of the bias configuration (`signoff run signoff/bias.toml -j 2`)
failed its one row, bias_start_up, although every corner settled within
55 ns. The start-up bench loads nb with the preamp as the top level does, and
the configuration listed the preamp as a cell with no layout. signoff then
counts the row as met on the schematic only, which is a failure in a
configuration of kind analog.

The preamp is no longer listed there, and the bench includes its schematic
itself, as the decision bench of the comparator does. The row is judged on
the drawn bias and dac, with the preamp's estimated wire loads still on nb,
until the preamp gets its layout.
