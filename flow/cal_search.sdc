# ----------------------------------------------------------------------------
# cal_search.sdc      Clock and port constraints of the search
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ============================================================================
# Clock
# ============================================================================

create_clock -name clk -period 20 [get_ports clk]

# ============================================================================
# Derates
# ============================================================================

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# ============================================================================
# Ports
# ============================================================================

set inputs  [get_ports {cmp rst_n recal load code_in[*]}]
set outputs [get_ports {d[*] sense_en az strobe done}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk cmp rst_n recal load code_in[*]}]
set_load 0.010 $outputs

# 4 ns is 20% of the period, from the mean clock arrival at the registers
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 4.0 $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ============================================================================
# Reset
# ============================================================================

# rst_n clears the two-stage synchroniser only, which takes up a release
# near a clock edge. Its assertion is asynchronous, so the path is bounded
# to one period instead of a recovery check, and removal is not checked.
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
