# Gated tone in a B-source stopped the system transient

The first system run at tt stopped at 1 us with "Timestep too small". The
tone was written as a B-source `abb*sin(...)*u(time-ttone)`, and the step
function gives the solver a corner it has no breakpoint for.

The tone now comes from an independent SIN source with its delay set to
ttone, which ngspice starts on a breakpoint, and the B-source only adds it to
vcm. The gate_dc bench steps its level with a PWL source for the same reason.
