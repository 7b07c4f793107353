# Vector names in ngspice raw files

## Symptom

A deck that copied a node voltage with `let vant = v(a)` and then ran `write upconvert.raw vant vgate` made the measurement stop with "no vector vant (has time, v(vant), v(vgate))".

## Cause

ngspice 45 keeps the voltage type of a vector that `let` copies from a node, and its raw writer puts every vector of that type in the file as `v(NAME)`. A vector computed from a difference (`let vant = v(outp) - v(outn)`) has no type and is written under its bare name.

## Fix

The raw reader looks up the bare name first and then `v(NAME)`, so both forms of a deck give the same figures. Names are compared without regard to case.
