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

# Crossings
# Each bounded crossing prints its count of timed paths, one an endpoint,
# and the bound of its worst path. A false path over a crossing leaves
# it no timed path, so its bound is not printed and bench/flow.py stops.
# The ends of one search are freed by the next, so each is read at once.
proc crossing {name from to {skip {}}} {
    set ends {}
    foreach end [find_timing_paths -from $from -to $to -path_delay max \
                     -group_path_count 1000000 -endpoint_path_count 1 -unique_paths_to_endpoint] {
        if {[get_full_name [$end pin]] ni $skip} {
            lappend ends $end
        }
    }
    puts "crossing_${name}_paths = [llength $ends]"
    if {[llength $ends] == 0} {
        return
    }

    set worst [lindex $ends 0]
    foreach end $ends {
        if {[$end slack] < [$worst slack]} {
            set worst $end
        }
    }

    # A max-delay end is required at its bound less the setup or
    # recovery margin, with the clock latency ignored
    if {[$worst is_path_delay]} {
        set bound [expr {([$worst data_required_time] + [$worst margin]) * 1e12}]
        puts [format "crossing_%s_bound_ps = %.3f" $name $bound]
    } else {
        puts "crossing_${name}_bound_ps = none"
    }
}

set gray_pins [get_pins -hierarchical *gray_meta*/D]
set gray_names [lmap pin $gray_pins {get_full_name $pin}]

crossing word_tx      [all_registers -clock clk_word -clock_pins] [get_clocks clk_tx]
crossing fifo_entries [get_clocks clk_rx] [get_clocks clk_word] $gray_names
crossing gray_pointer [get_clocks clk_rx] $gray_pins
crossing reset        [get_ports rst_n] [get_clocks {clk_tx clk_rx}]

# Slack
puts [format "setup_slack_ps = %.3f" [expr {[sta::worst_slack_cmd max] * 1e12}]]
puts [format "hold_slack_ps = %.3f" [expr {[sta::worst_slack_cmd min] * 1e12}]]
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
puts "time_done = 1"
