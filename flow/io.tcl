# ----------------------------------------------------------------------------
# io.tcl      Pin sides of cal_search
# ----------------------------------------------------------------------------

# The search sits south of the analog macro, whose code, phase and cmp pins
# are on its south edge, so those face north here and the host's pins south.
set_io_pin_constraint -region top:* -pin_names {d[0] d[1] d[2] d[3] d[4] d[5] sense_en az strobe cmp}
set_io_pin_constraint -region bottom:* -pin_names {clk rst_n recal load done code_in[0] code_in[1] code_in[2] code_in[3] code_in[4] code_in[5]}
