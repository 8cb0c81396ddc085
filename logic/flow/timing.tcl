# Routed sequencer timing at one corner

package require json

# Load the routed design with this corner's Liberty alone
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# Refuse incomplete constraints
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if { $problems ne "" } {
    puts $problems
    error "check_setup found unconstrained or looping paths"
}

# Keep the worst paths for the record
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $::env(REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $::env(REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(REPORT)

# Take the worst slacks, which the timer gives in ns
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]

# Measure each block output from its CLKB edge at the port
# The JSON report gives the launching edge as the first arrival of the
# source clock path, which the Tcl path objects do not expose.
set clock_to_output -1.0
foreach port [get_ports {en[*] rst cmpen trk}] {
    set name [get_full_name $port]
    sta::redirect_string_begin
    report_checks -to $port -path_delay max -format json
    set text [sta::redirect_string_end]
    set paths [dict get [json::json2dict $text] checks]
    if { [llength $paths] != 1 } {
        error "no single timed path to $name"
    }
    set path [lindex $paths 0]
    if { [dict get $path source_clock] ne "clkb" } {
        error "the path to $name is not launched by clkb"
    }
    set edge [dict get [lindex [dict get $path source_clock_path] 0] arrival]
    set delay [expr { [dict get $path data_arrival_time] - $edge }]
    puts [format "clock to %s %.3f ns" $name [expr { $delay * 1e9 }]]
    if { $delay > $clock_to_output } {
        set clock_to_output $delay
    }
}
if { $clock_to_output < 0.0 } {
    error "no clock-to-output path was found"
}

# Write the figures
set electrical [expr { [sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
    + [sta::max_fanout_violation_count] }]
set figures [open $::env(FIGURES) w]
puts $figures [format "setup_slack_ns = %.4f" $setup]
puts $figures [format "hold_slack_ns = %.4f" $hold]
puts $figures [format "clk_to_out_ns = %.4f" [expr { $clock_to_output * 1e9 }]]
puts $figures "electrical_violations = $electrical"
close $figures
puts [format "%s: setup %.4f ns, hold %.4f ns" $::env(CORNER) $setup $hold]
