# Sampling clock generator

cellname create clkgen
load clkgen
box 0 0 0 0

# CKP driver fingers, 12 um each
set ckp_driver_fingers 6

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# One via cut, centred
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Devices: model, finger width, length, fingers, drain, gate, source
# Fingers are at most 18 um wide, because each gate is contacted at one end.
# XN3_N keeps its 5 um fingers, because wider ones raise the CKN overshoot
# above VDDH by 3 to 5 mV and move the skew by up to 3 ps.
# Series and parallel lv gates are single devices, each in its own ring, so
# that every gate has a column of its own for its via.
set devices [list \
    XPDI_P lv_pmos 0.6 0.13 1 pd_bar PD VDD \
    XPDI_N lv_nmos 0.3 0.13 1 pd_bar PD VSS \
    XREQ_PA lv_pmos 1.5 0.13 1 request_bar CLKS VDD \
    XREQ_PB lv_pmos 1.5 0.13 1 request_bar TRK VDD \
    XREQ_PC lv_pmos 1.5 0.13 1 request_bar pd_bar VDD \
    XREQ_NA lv_nmos 0.6 0.13 1 request_bar CLKS req_mid1 \
    XREQ_NB lv_nmos 0.6 0.13 1 req_mid1 TRK req_mid2 \
    XREQ_NC lv_nmos 0.6 0.13 1 req_mid2 pd_bar VSS \
    XREQI_P lv_pmos 0.6 0.13 1 request request_bar VDD \
    XREQI_N lv_nmos 0.3 0.13 1 request request_bar VSS \
    XSMP_PA lv_pmos 0.6 0.13 1 smp_early request_bar VDD \
    XSMP_PB lv_pmos 0.6 0.13 1 smp_early ckn_sense_bar VDD \
    XSMP_NA lv_nmos 1.2 0.13 1 smp_early request_bar smp_mid \
    XSMP_NB lv_nmos 1.2 0.13 1 smp_mid ckn_sense_bar VSS \
    XSMPB_P lv_pmos 1.2 0.13 1 smp_bar smp_early VDD \
    XSMPB_N lv_nmos 0.3 0.13 1 smp_bar smp_early VSS \
    XSMPI_P lv_pmos 2 0.13 1 SMP smp_bar VDD \
    XSMPI_N lv_nmos 2 0.13 1 SMP smp_bar VSS \
    XSEN_P hv_pmos 16 0.5 1 ckn_sense_bar CKN VDD \
    XSEN_N hv_nmos 0.5 0.6 1 ckn_sense_bar CKN VSS \
    XLSN_T hv_nmos 4 0.45 1 level_track request_bar VSS \
    XLSN_H hv_nmos 1.5 0.45 1 level_hold request VSS \
    XLSP_T hv_pmos 0.3 1 1 level_track level_hold VDDH \
    XLSP_H hv_pmos 0.3 1 1 level_hold level_track VDDH \
    XLK_T hv_nmos 6 0.6 1 level_track level_hold VSS \
    XLK_H hv_nmos 6 0.6 1 level_hold level_track VSS \
    XBUF_P hv_pmos 8 0.5 1 common level_track VDDH \
    XBUF_N hv_nmos 4 0.6 1 common level_track VSS \
    XN1_P hv_pmos 4 0.5 1 n_first common VDDH \
    XN1_N hv_nmos 6 0.6 1 n_first common VSS \
    XN2_P hv_pmos 18 0.5 2 n_second n_first VDDH \
    XN2_N hv_nmos 4 0.6 1 n_second n_first VSS \
    XN3_P hv_pmos 10 0.5 2 CKN n_second VDDH \
    XN3_N hv_nmos 5 0.6 6 CKN n_second VSS \
    XP1_P hv_pmos 4 0.5 1 p_first common VDDH \
    XP1_N hv_nmos 4.25 0.6 1 p_first common VSS \
    XP2_P hv_pmos 12 0.5 $ckp_driver_fingers CKP p_first VDDH \
    XP2_N hv_nmos 6 0.6 1 CKP p_first VSS \
    XXA_P hv_pmos 4 0.5 1 p_first n_second VDDH \
    XXA_N hv_nmos 10 0.6 2 p_first n_second VSS \
    XXB_P hv_pmos 1 0.5 1 n_second p_first VDDH \
    XXB_N hv_nmos 0.5 0.6 1 n_second p_first VSS \
    XXC_P hv_pmos 1 0.5 1 CKP CKN VDDH \
    XXC_N hv_nmos 0.5 0.6 1 CKP CKN VSS \
    XXD_P hv_pmos 1 0.5 1 CKN CKP VDDH \
    XXD_N hv_nmos 0.5 0.6 1 CKN CKP VSS \
]
foreach {name model w l nf drain gate source} $devices {
    set device_model($name) $model
    set width($name) $w
    set pitch($name) [expr {$l + 0.38}]
    set fingers($name) $nf
    set drain_net($name) $drain
    set gate_net($name) $gate
    set source_net($name) $source
}

# Generate one cell per distinct size
# The ring's top side is left open (no contacts, no metal) so that every
# gate leaves upward on Metal1 over the ring diffusion. With the gate
# contacts on top only, the ring must sit 0.42 um from the gate ends
# (pSD.i1, pSD.j1).
puts "generating devices"
foreach {name model w l nf drain gate source} $devices {
    set key "$model $w $l $nf"
    if {![info exists generated($key)]} {
        set handle G[array size generated]
        magic::gencell sg13g2::sg13_$model $handle w $w l $l nf $nf guard 1 full_metal 0 gtc 0 \
            topc 1 botc 0 set_y_to_guard 0.42 conn_gates [expr {$nf > 1}] viasrc 0 viadrn 0 viagate 0
        set generated($key) [instance list celldef $handle]
        select cell $handle
        delete
        select clear
    }
    set device_cell($name) $generated($key)
}

# Generator geometry, relative to a device's origin (the ring centre)
proc half_width {name} {
    global fingers pitch
    return [expr {0.5 * $fingers($name) * $pitch($name) + 0.66}]
}
proc half_height {name} {
    global width
    return [expr {0.5 * $width($name) + 0.845}]
}
proc is_pmos {name} {
    global device_model
    return [string match *pmos $device_model($name)]
}
proc is_hv {name} {
    global device_model
    return [string match hv* $device_model($name)]
}
proc is_rail {net} {
    return [expr {$net in {VDD VDDH VSS}}]
}

# Spacing between rings
# Wells of the same kind overlap and merge (0.5). A PMOS well keeps 0.9 um
# from an NMOS ring (1.6), and lv devices keep 2.5 um from the thick oxide.
proc gap {left right} {
    if {[is_hv $left] != [is_hv $right]} { return 2.5 }
    if {[is_pmos $left] != [is_pmos $right]} { return 1.6 }
    return 0.5
}
proc group_width {names} {
    set total 0
    set previous ""
    foreach name $names {
        if {$previous ne ""} { set total [expr {$total + [gap $previous $name]}] }
        set total [expr {$total + 2 * [half_width $name]}]
        set previous $name
    }
    return $total
}

# Rows, bottom to top
# The CKN and CKP drivers sit in the bottom row on either side of the
# centre line, with the small cross-coupled pairs between them.
# The level shifter sits next to the buffer it drives, in the middle row.
# The lv row is ordered stage by stage, so that its minimum-size gates see
# short nets.
set row_groups {
    1 {{XN3_N XN3_P XXD_P XXD_N} {XXC_N XXC_P XP2_P XP2_N}}
    2 {{XN2_N XN1_N XXB_N XN2_P XN1_P XXB_P XLSP_T XLSP_H XLK_T XLSN_T XLSN_H XLK_H XBUF_N
        XBUF_P XXA_P XP1_P XXA_N XP1_N}}
    3 {{XSEN_N XSEN_P XSMP_PB XSMP_NB XSMP_NA XSMP_PA XSMPB_P XSMPB_N XSMPI_N XSMPI_P
        XREQI_P XREQI_N XREQ_NA XREQ_NB XREQ_NC XREQ_PC XREQ_PB XREQ_PA XPDI_P XPDI_N}}
}

# Tracks of each channel (above its row), bottom to top
# Nets in one entry share a track, so their spans must not overlap.
# The input tracks are the top ones, so that the input pins drop to them
# without crossing another net's riser.
set channel_tracks {
    1 {CKN CKP {n_second p_first}}
    2 {common level_track level_hold n_first n_second p_first request_bar request}
    3 {{CKN req_mid1 smp_mid} req_mid2 ckn_sense_bar smp_early smp_bar SMP pd_bar request_bar request
        PD TRK CLKS}
}
set track_pitch 0.6

# Rail band under each row: VSS on Metal1, VDDH (VDD in row 3) on Metal2
set band_height 0.8
set ring_to_band 0.7
set pin_band 1.0

# Pins of a device: net, x, y of the via1 centre, kind
proc device_pins {name} {
    global x0 y0 fingers pitch width drain_net gate_net source_net
    set nf $fingers($name)
    set p $pitch($name)
    set top [expr {$y0($name) + 0.5 * $width($name) - 0.165}]
    set pins {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0($name) + ($k - 0.5 * $nf) * $p}]
        set is_drain [expr {$k % 2 == ($nf % 2 == 0 ? 1 : 0)}]
        set net [expr {$is_drain ? $drain_net($name) : $source_net($name)}]
        if {![is_rail $net]} { lappend pins [list $net $x [expr {$top - 0.15}] strip] }
    }
    lappend pins [list $gate_net($name) [gate_x $name] [gate_y $name] gate]
    return $pins
}
proc gate_x {name} {
    global x0 fingers pitch source_net
    set x [expr {$x0($name) + 0.5 * $fingers($name) * $pitch($name)}]
    if {![is_rail $source_net($name)]} { set x [expr {$x + 0.51}] }
    return $x
}
proc gate_y {name} {
    global y0
    return [expr {$y0($name) + [half_height $name] + 0.3}]
}

# Placement
puts "placing devices"
set band_low(1) $pin_band
foreach {row groups} $row_groups {
    set band_high($row) [expr {$band_low($row) + $band_height}]
    set base [expr {$band_high($row) + $ring_to_band}]
    if {[llength $groups] == 2} {
        set starts [list [expr {-0.25 - [group_width [lindex $groups 0]]}] 0.25]
    } else {
        set starts [list [expr {-0.5 * [group_width [lindex $groups 0]]}]]
    }

    # Align every ring's top with the row's top
    # A device shorter than its row would otherwise carry its risers past the
    # tallest device, and the extra Metal2 slows the small lv and shifter nets.
    set height 0
    foreach group $groups {
        foreach name $group { set height [expr {max($height, 2 * [half_height $name])}] }
    }
    set row_top($row) [expr {$base + $height}]
    set row_names($row) {}
    foreach group $groups start $starts {
        set x $start
        set previous ""
        foreach name $group {
            if {$previous ne ""} { set x [expr {$x + [gap $previous $name]}] }
            set x0($name) [expr {$x + [half_width $name]}]
            set y0($name) [expr {$row_top($row) - [half_height $name]}]
            set x [expr {$x + 2 * [half_width $name]}]
            getcell $device_cell($name) child 0 0 parent $x0($name)um $y0($name)um
            lappend row_names($row) $name
            set previous $name
        }
    }
    set tracks [dict get $channel_tracks $row]
    for {set index 0} {$index < [llength $tracks]} {incr index} {
        foreach net [lindex $tracks $index] {
            set track_y($row,$net) [expr {$row_top($row) + 1.0 + $index * $track_pitch}]
        }
    }
    set channel_top [expr {$row_top($row) + 1.0 + ([llength $tracks] - 1) * $track_pitch}]
    set band_low([expr {$row + 1}]) [expr {$channel_top + 0.6}]
}
set top_edge $band_low(4)

# Extent
set left 0
set right 0
foreach name [array names x0] {
    set left [expr {min($left, $x0($name) - [half_width $name])}]
    set right [expr {max($right, $x0($name) + [half_width $name])}]
}
set left [expr {$left - 1.5}]
set right [expr {$right + 1.5}]

# Device wiring
# Each drain or signal source leaves its strip on Metal2 straight up to its
# track. Each gate leaves its contact on Metal1 over the open ring side and
# takes its via above the outer source strip, away from every drain riser.
# Rail sources run down on Metal1 to the ring, which is tied to its rail.
puts "wiring devices"
foreach row {1 2 3} {
    foreach name $row_names($row) {
        set nf $fingers($name)
        set p $pitch($name)
        set w $width($name)
        set ring_row [expr {$y0($name) - 0.5 * $w - 0.695}]
        set strip_low [expr {$y0($name) - 0.5 * $w - 0.025}]
        set strip_high [expr {$y0($name) + 0.5 * $w - 0.165}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$x0($name) + ($k - 0.5 * $nf) * $p}]
            set is_drain [expr {$k % 2 == ($nf % 2 == 0 ? 1 : 0)}]
            set net [expr {$is_drain ? $drain_net($name) : $source_net($name)}]
            if {[is_rail $net]} {
                rect metal1 [expr {$x - 0.13}] $ring_row [expr {$x + 0.13}] $strip_low
            } else {
                # Narrow strips get a longer pad for M1.d
                rect metal1 [expr {$x - 0.13}] [expr {$strip_high - 0.45}] [expr {$x + 0.13}] $strip_high
                via via1 $x [expr {$strip_high - 0.15}]
            }
        }

        # Gate stub and via
        set stub_x [expr {$nf == 1 ? $x0($name) : [gate_x $name]}]
        set gx [gate_x $name]
        set gy [gate_y $name]
        rect metal1 [expr {$stub_x - 0.145}] [expr {$y0($name) + 0.5 * $w + 0.045}] [expr {$stub_x + 0.145}] [expr {$gy + 0.155}]
        rect metal1 [expr {min($stub_x, $gx) - 0.145}] [expr {$gy - 0.155}] [expr {max($stub_x, $gx) + 0.145}] [expr {$gy + 0.155}]
        via via1 $gx $gy

        # Ring tie
        if {[is_pmos $name]} {
            rect metal1 [expr {$x0($name) - 0.2}] [expr {$band_high($row) + 0.3}] [expr {$x0($name) + 0.2}] $ring_row
            via via1 $x0($name) [expr {$band_high($row) + 0.45}]
            rect metal2 [expr {$x0($name) - 0.15}] $band_low($row) [expr {$x0($name) + 0.15}] [expr {$band_high($row) + 0.6}]
        } else {
            rect metal1 [expr {$x0($name) - 0.4}] [expr {$band_high($row) - 0.1}] [expr {$x0($name) + 0.4}] $ring_row
        }
    }
}

# Links between channels and drops to the bottom pins, on Metal4
# Each link stands on a pin of its net, so it follows the device if a row
# changes width. The p_first link stands on the gate of XP2_N, because the
# gate of XP2_P can fall under the SMP drop.
set links [list \
    CKN [gate_x XSEN_N] 1 3 \
    n_second [gate_x XN3_P] 1 2 \
    p_first [gate_x XP2_N] 1 2 \
    request_bar [gate_x XLSN_T] 2 3 \
    request [gate_x XLSN_H] 2 3 \
]
# SMP leaves at x = 12.5 or beyond, as the core's SMP line expects
set smp_x [expr {max([gate_x XSMPI_N] + 1.0, 12.5)}]

# Track spans
foreach row {1 2 3} {
    foreach name $row_names($row) {
        foreach item [device_pins $name] {
            lassign $item net x
            lappend span($row,$net) $x
        }
    }
}
foreach {net x low high} $links {
    lappend span($low,$net) $x
    lappend span($high,$net) $x
}
lappend span(1,CKN) -1.5
lappend span(1,CKP) 1.5
lappend span(3,SMP) $smp_x

# Tracks
puts "drawing tracks"
foreach key [lsort [array names span]] {
    lassign [split $key ,] row net
    if {![info exists track_y($row,$net)]} { error "no track for $net in channel $row" }
    set low [expr {[tcl::mathfunc::min {*}$span($key)] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$span($key)] + 0.15}]
    # A track with one pin still needs its area (M3.d)
    set high [expr {max($high, $low + 0.6)}]
    set y $track_y($row,$net)
    rect metal3 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
    lappend occupied($row,$y) [list $low $high $net]
}

# Check that shared tracks do not overlap
foreach key [array names occupied] {
    set intervals [lsort -real -index 0 $occupied($key)]
    for {set i 1} {$i < [llength $intervals]} {incr i} {
        lassign [lindex $intervals [expr {$i - 1}]] low high net
        lassign [lindex $intervals $i] next_low next_high next_net
        if {$next_low < $high + 0.3} { error "tracks of $net and $next_net overlap in channel $key" }
    }
}

# Risers from pins to tracks
foreach row {1 2 3} {
    foreach name $row_names($row) {
        foreach item [device_pins $name] {
            lassign $item net x y
            set ty $track_y($row,$net)
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.155}] [expr {$x + 0.1}] [expr {$ty + 0.155}]
            via via2 $x $ty
        }
    }
}

# Metal4 links
foreach {net x low high} $links {
    set y1 $track_y($low,$net)
    set y2 $track_y($high,$net)
    rect metal4 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    via via3 $x $y1
    via via3 $x $y2
}

# Clock outputs
# Both drops run on Metal4 to the same height, so that CKN and CKP carry
# the same length of wire, and land on 1 um wide Metal3 pins.
puts "drawing pins"
set drop_top [expr {max($track_y(1,CKN), $track_y(1,CKP)) + 0.2}]
foreach {net x} {CKN -1.5 CKP 1.5} {
    rect metal4 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] $drop_top
    via via3 $x $track_y(1,$net)
    via via3 $x 0.5
    pin $net metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 0.8
}

# SMP drop to the bottom edge
rect metal4 [expr {$smp_x - 0.2}] 0.45 [expr {$smp_x + 0.2}] [expr {$track_y(3,SMP) + 0.2}]
via via3 $smp_x $track_y(3,SMP)
via via3 $smp_x 0.65
rect metal3 [expr {$smp_x - 0.2}] 0.1 [expr {$smp_x + 0.2}] 0.85
via via2 $smp_x 0.3
pin SMP metal2 [expr {$smp_x - 0.25}] 0 [expr {$smp_x + 0.25}] 0.6

# Inputs leave their first gate riser straight up to the top edge
foreach {net name} {CLKS XREQ_PA TRK XREQ_PB PD XPDI_P} {
    set x [gate_x $name]
    rect metal2 [expr {$x - 0.1}] $track_y(3,$net) [expr {$x + 0.1}] $top_edge
    pin $net metal2 [expr {$x - 0.15}] [expr {$top_edge - 0.5}] [expr {$x + 0.15}] $top_edge
}

# Rails and straps
# VSS rails join on a Metal1 strap at the left edge, the VDDH rails of
# rows 1 and 2 on a Metal2 strap at the right edge.
puts "drawing rails"
foreach row {1 2 3} {
    rect metal1 $left $band_low($row) $right $band_high($row)
    rect metal2 $left $band_low($row) $right $band_high($row)
}
rect metal1 $left $band_low(1) [expr {$left + 0.8}] $band_high(3)
rect metal2 [expr {$right - 0.8}] $band_low(1) $right $band_high(2)
pin VSS metal1 $left $band_low(1) [expr {$left + 1.0}] $band_high(1)
pin VDDH metal2 [expr {$right - 1.0}] $band_low(1) $right $band_high(1)
pin VDD metal2 [expr {$right - 1.0}] $band_low(3) $right $band_high(3)

# Write
puts "writing build/layout/clkgen"
select top cell
puts "bounding box (um): [box values]"
puts [format "block: x %.2f to %.2f, y 0 to %.2f" $left $right $top_edge]
foreach {net x} {CKN -1.5 CKP 1.5} { puts [format "pin %s: Metal3, x = %.2f, bottom edge" $net $x] }
puts [format "pin SMP: Metal2, x = %.2f, bottom edge" $smp_x]
foreach {net name} {CLKS XREQ_PA TRK XREQ_PB PD XPDI_P} {
    puts [format "pin %s: Metal2, x = %.2f, top edge" $net [gate_x $name]]
}
file mkdir build/layout

# Pin places for the core script
set pins [open build/layout/clkgen.pins w]
puts $pins "# Written by layout/clkgen.tcl"
foreach {key value} [list left $left right $right top $top_edge rail_low $band_low(1) rail_high $band_high(1) \
        vdd_low $band_low(3) vdd_high $band_high(3) SMP $smp_x CLKS [gate_x XREQ_PA] TRK [gate_x XREQ_PB] PD [gate_x XPDI_P]] {
    puts $pins [format "set clock_pin(%s) %.3f" $key $value]
}
close $pins

set start [pwd]
cd build/layout
foreach cell [lsort -unique [array get generated]] {
    if {[string match sg13* $cell]} {
        load $cell
        save $cell
    }
}
load clkgen
save clkgen
gds write clkgen.gds
cd $start
quit -noprompt
