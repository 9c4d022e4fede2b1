# inputs
foreach name {ODB LIBERTY SDC RCX_RULES RC_FACTOR CORNER SPEF REPORT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "sta: $name is not set"
  }
}
set corner $::env(CORNER)

# design
# Each corner gets its own session with one Liberty, so no latency or slew mixes the two.
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# the figures are judged with 5% derates whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics
# The platform's extraction rules are nominal, so wire resistance and capacitance are
# scaled by RC_FACTOR toward the corner's metal.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(RC_FACTOR) -cc_factor $::env(RC_FACTOR) -gndc_factor $::env(RC_FACTOR)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

# constraint check
# Any unclocked register, unconstrained endpoint or missing port delay would leave paths
# out of the slacks below, so it stops the run.
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if { $problems ne "" } {
  error "sta: check_setup at $corner:\n$problems"
}

# reports
sta::redirect_file_begin $::env(REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

# slacks
# An unconstrained design gives an infinite worst slack, which must not pass as met.
# Slacks are rounded down, so a slack just below zero never prints as 0.000.
foreach {check figure} {max setup min hold} {
  set slack [sta::worst_slack -$check]
  if { ![string is double -strict $slack] || abs($slack) > 1e3 } {
    error "sta: no finite $figure slack at $corner ($slack)"
  }
  puts [format "%s_slack_%s_ns = %.3f" $figure $corner [expr { floor($slack * 1000.0) / 1000.0 }]]
}
