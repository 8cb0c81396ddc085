# Routed sequencer power at the typical corner

read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# Rewrite the VCD for the reader and count every bit
# Icarus drops a vector's leading zeros, and the reader takes a one-digit
# value such as b1 as that digit on every bit, so each value is widened.
# The window ends at $dumpoff, which would otherwise add an X on every bit.
proc widen_vcd { source target } {
    global widths names msbs bits time_first time_last tick_ns
    array set widths {}
    array set names {}
    array set msbs {}
    array set bits {}
    set time_first ""
    set time_last ""
    set tick_ns ""
    set units {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3 fs 1e-6}
    set in_timescale 0
    set input [open $source]
    set output [open $target w]
    while { [gets $input line] >= 0 } {
        set fields [regexp -all -inline {\S+} $line]
        set head [lindex $fields 0]
        if { $head eq "\$dumpoff" } {
            break
        }
        if { $head eq "\$timescale" } {
            set in_timescale 1
        }
        if { $in_timescale && [regexp {([0-9]+)\s*(s|ms|us|ns|ps|fs)\M} $line -> count unit] } {
            set tick_ns [expr { $count * [dict get $units $unit] }]
        }
        if { [lsearch -exact $fields "\$end"] >= 0 } {
            set in_timescale 0
        }
        if { $head eq "\$var" && [lindex $fields 1] ne "parameter" } {
            set id [lindex $fields 3]
            set widths($id) [lindex $fields 2]
            set names($id) [lindex $fields 4]
            set msbs($id) [expr { $widths($id) - 1 }]
            regexp {^\[([0-9]+):0\]$} [lindex $fields 5] -> msbs($id)
        } elseif { [string match {#[0-9]*} $head] } {
            set time_last [string range $head 1 end]
            if { $time_first eq "" } {
                set time_first $time_last
            }
        } elseif { [regexp {^b([01xzXZ]+)$} $head -> value] && [info exists widths([lindex $fields 1])] } {
            set id [lindex $fields 1]
            set fill [expr { [string match {[01]} [string index $value 0]] ? "0" : [string index $value 0] }]
            set value [string repeat $fill [expr { $widths($id) - [string length $value] }]]$value
            set line "b$value $id"
            record_bits $id $value
        } elseif { [regexp {^([01xzXZ])(\S+)$} $head -> value id] && [info exists widths($id)] } {
            record_bits $id $value
        }
        puts $output $line
    }
    close $input
    close $output
    if { $tick_ns eq "" } {
        error "$source gives no timescale"
    }
    if { $time_first eq "" || $time_last <= $time_first } {
        error "$source holds no time window"
    }
}

# Keep transitions and high time of each bit, named as in the RTL
proc record_bits { id value } {
    global widths names msbs bits time_last
    set width $widths($id)
    for { set index 0 } { $index < $width } { incr index } {
        set name [expr { $width == 1 ? $names($id) : "$names($id)\[[expr { $msbs($id) - $index }]\]" }]
        set bit [string index $value $index]
        if { [info exists bits($name)] } {
            lassign $bits($name) previous since transitions high
            if { $previous eq "1" } {
                set high [expr { $high + $time_last - $since }]
            }
            if { $bit ne $previous } {
                set transitions [expr { $transitions + 1 }]
            }
            set bits($name) [list $bit $time_last $transitions $high]
        } else {
            set bits($name) [list $bit $time_last 0 0]
        }
    }
}

set vcd_widened [file rootname $::env(REPORT)].vcd
widen_vcd $::env(VCD) $vcd_widened
read_vcd -scope $::env(SCOPE) $vcd_widened

# Give each register's output its RTL register's activity
# The reader matches ports only. A register that resets to 1 is built from
# a flop with inverted data and output, so its duty is inverted.
set window_ns [expr { ($time_last - $time_first) * $tick_ns }]
set registers 0
foreach instance [get_cells *] {
    set name [string map {\\ {}} [get_full_name $instance]]
    if { ![regexp {^(.+)\$_DFFE?_[NP][NP]([01])[NP]?_$} $name -> register reset] } {
        continue
    }
    if { ![info exists bits($register)] } {
        error "no VCD signal for register $register"
    }
    lassign $bits($register) bit since transitions high
    if { $bit eq "1" } {
        set high [expr { $high + $time_last - $since }]
    }
    set duty [expr { double($high) / ($time_last - $time_first) }]
    if { $reset } {
        set duty [expr { 1.0 - $duty }]
    }
    set_power_activity -pins [get_pins -of_objects $instance -filter "direction == output"] \
        -density [expr { $transitions / $window_ns }] -duty $duty
    incr registers
}
set flops [llength [get_cells -filter "ref_name =~ sg13g2_*df*"]]
if { $registers == 0 || $registers != $flops } {
    error "$registers register outputs annotated of $flops flops"
}
puts "annotated $registers register outputs over [format %.1f $window_ns] ns"
report_activity_annotation

# Report and keep the total
report_power -digits 6 > $::env(REPORT)

set total ""
set report [open $::env(REPORT)]
set text [read $report]
close $report
puts $text
foreach line [split $text "\n"] {
    if { [regexp {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> watts] } {
        set total $watts
    }
}
if { $total eq "" || ![string is double -strict $total] } {
    error "no total in $::env(REPORT)"
}

set figures [open $::env(FIGURES) w]
puts $figures [format "logic_mw = %.4f" [expr { $total * 1e3 }]]
close $figures
