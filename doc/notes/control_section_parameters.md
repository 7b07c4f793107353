# Parameters in control-section measures

The first sense bench wrote its read times as `at={tstep1 + tread}` in the
control section. ngspice does not expand netlist parameters there, so every
measure failed and the figures were void. The read times are now written as
numbers in the control section, with a comment that ties them to the slot
timing.
