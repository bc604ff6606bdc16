# Routed timing at one corner

# Load the routed design at one corner alone
read_db $::env(SEQUENCER_RESULTS)/6_final.odb
read_liberty $::env(SEQUENCER_LIB)
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(SEQUENCER_RESULTS)/6_final.spef

# Derate by 5 % both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths and slacks
set corner $::env(SEQUENCER_CORNER)
puts "corner $corner, [get_full_name [lindex [get_libs *] 0]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Count the unconstrained endpoints
# check_setup returns 1 only when it finds nothing, and then it must print nothing.
sta::redirect_string_begin
set clean [check_setup -verbose -unconstrained_endpoints]
set unconstrained_text [sta::redirect_string_end]
puts $unconstrained_text
if {$clean && [string trim $unconstrained_text] eq ""} {
  set unconstrained 0
} elseif {!$clean && [regexp {There (?:are|is) (\d+) unconstrained endpoints?} $unconstrained_text -> unconstrained]} {
} else {
  error "check_setup gave $clean with an unreadable report"
}

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
puts [format "unconstrained_endpoints_%s = %d" $corner $unconstrained]
