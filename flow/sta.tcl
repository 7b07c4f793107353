# ----------------------------------------------------------------------------
# sta.tcl      Routed timing of cal_search at one corner
# ----------------------------------------------------------------------------

foreach name {STA_CORNER STA_LIBERTY STA_RULES STA_ODB STA_SDC STA_SPEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set corner $::env(STA_CORNER)

# ============================================================================
# Design and parasitics
# ============================================================================

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)

# Parasitics are extracted here from the routed odb with the kit's OpenRCX
# rules for this corner (max RC slow, min RC fast), not taken from the
# flow's own SPEF, which uses the platform's nominal rules.
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(STA_RULES)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)

# ============================================================================
# Constraints
# ============================================================================

# with the tree built, port delays count from the mean clock arrival
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# sign-off derates, as in the SDC
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# ============================================================================
# Checks
# ============================================================================

# Unannotated drivers are allowed only where nothing loads them (the tie
# cell's spare output, the tree's dummy loads).
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net in {"" NULL}} continue
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  if {[llength $loads] || [llength [get_ports -quiet -of_objects $net]]} {
    error "$name drives loads but has no parasitics"
  }
}

if {![check_setup -verbose]} {
  error "the constraints leave paths unchecked"
}

# ============================================================================
# Slack
# ============================================================================

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

foreach {check side} {setup -max hold -min} {
  set slack [worst_slack $side]
  if {abs($slack) > 1e6} {
    error "no $check path was timed"
  }
  puts "${check}_slack_${corner}_ns = [format %.4f $slack]"
}
