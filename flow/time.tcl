# ======================================================================
# time.tcl : one corner of huadq_logic in OpenSTA
# ======================================================================
# TIME_LIBERTY lists one corner's Liberty, TIME_ODB the design and
# TIME_SPEF, when set, its extracted parasitics. Figures are printed as
# name = number for bench/flow.py, times in ps.

# The kit's SIMPLE libraries give output pins timing groups, which the
# flow's platform silences too.
suppress_message STA 1212

foreach library $::env(TIME_LIBERTY) {
    read_liberty $library
}
read_db $::env(TIME_ODB)

# Constraints
set_cmd_units -time ps -capacitance fF
puts "sdc_read: begin"
read_sdc $::env(TIME_SDC)
puts "sdc_read: end"

if {[info exists ::env(TIME_SPEF)]} {
    set_propagated_clock [all_clocks]
    read_spef $::env(TIME_SPEF)
}

# Clocks as timed
foreach clock {clk_word clk_tx clk_rx} {
    puts [format "%s_period_ps = %.3f" $clock [get_property [get_clocks $clock] period]]
}

# Unconstrained endpoints
# check_setup only reports a count above zero, so its silence is
# confirmed by the endpoint total printed beside it.
sta::redirect_string_begin
check_setup -unconstrained_endpoints
set report [sta::redirect_string_end]
if {[regexp {There (?:are|is) (\d+) unconstrained endpoint} $report -> count]} {
    puts "unconstrained_endpoints = $count"
} else {
    puts "unconstrained_endpoints = 0"
}
puts "endpoints = [llength [sta::endpoints]]"

# Slack
puts [format "setup_slack_ps = %.3f" [expr {[sta::worst_slack_cmd max] * 1e12}]]
puts [format "hold_slack_ps = %.3f" [expr {[sta::worst_slack_cmd min] * 1e12}]]
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
puts "time_done = 1"
