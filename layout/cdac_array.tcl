# CDAC unit array

cellname create cdac_array
load cdac_array
box 0 0 0 0

# Unit and dummy cell
# Without wmin and lmin the generator widens the unit to 2 um.
magic::gencell sg13g2::cap_cmim UNIT w 1.6 l 1.6 wmin 1.14 lmin 1.14
set unit [instance list celldef UNIT]
select cell UNIT
delete
select clear

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Grid
# The channel (|x| < 7.9) holds only the top-plate crossing and exits. The
# central row gap of 8 um keeps the P and N row strips beyond the extractor's
# 8 um coupling halo, and the dummies sit 6.56 um out so that their VSS top
# plates face the live top plates across 4.9 um of TopMetal1 space, not 1.66.
set pitch 3.3
set yc 35.0
set dummy_step 6.56
proc colx {k} { return [expr {9.3 + 3.3 * ($k - 1)}] }
proc rowy {j} {
    global yc
    set sign [expr {$j > 0 ? 1 : -1}]
    return [expr {$yc + $sign * (5.4 + 3.3 * (abs($j) - 1))}]
}
set top_edge [expr {$yc + 27.5}]

# Group plan
# One column of a quadrant holds one group. Top-left and bottom-right hold
# the P side, point-symmetric about the centre, and the N side is their
# mirror image. Column 1 holds the small groups and the four single units.
array set column_group {2 6 3 5 4 4 5 6 6 6 7 5 8 6}

proc owner {side j} {
    return [expr {($side < 0) == ($j > 0) ? "P" : "N"}]
}
proc group_of {side k j} {
    global column_group
    if {$k > 1} { return $column_group($k) }
    switch [expr {abs($j)}] {
        1 { return [expr {$j > 0 ? 1 : 0}] }
        2 { return 2 }
        default { return 3 }
    }
}

# Bottom-plate track of each unit
# Columns 2 to 8 carry the upper quadrant's group on the inner track and the
# lower quadrant's on the outer one. Column 1 carries six tracks.
proc track_x {side k j} {
    if {$k > 1} {
        set offset [expr {$j > 0 ? -1.1 : 1.1}]
        return [expr {$side * ([colx $k] + $offset)}]
    }
    set slot [lsearch {1 2 3 -1 -2 -3} [expr {$j > 0 ? min($j, 3) : max($j, -3)}]]
    return [expr {$side * (8.125 + 0.47 * $slot)}]
}

# Units and map
puts "placing 128 units"
array set track_top {}
array set track_net {}
set map {}
foreach j {4 3 2 1 -1 -2 -3 -4} {
    set line ""
    foreach side {-1 1} {
        set ks {1 2 3 4 5 6 7 8}
        if {$side < 0} { set ks [lreverse $ks] }
        foreach k $ks {
            set x [expr {$side * [colx $k]}]
            set y [rowy $j]
            getcell $unit child 0 0 parent ${x}um ${y}um
            set net "[owner $side $j][group_of $side $k $j]"
            append line [format " %-3s" $net]
            set tx [track_x $side $k $j]
            set track_net($tx) $net
            if {![info exists track_top($tx)] || $y > $track_top($tx)} {
                set track_top($tx) $y
            }
            # Two Via4 in the plate's margin, clear of the MIM
            foreach dy {-1.1 1.1} {
                rect via4 [expr {$tx - 0.13}] [expr {$y + $dy - 0.13}] [expr {$tx + 0.13}] [expr {$y + $dy + 0.13}]
            }
        }
        if {$side < 0} { append line "  |" }
    }
    lappend map $line
}
puts "unit map, top row first (left half | right half):"
foreach line $map { puts $line }

# Top-plate row strips
# Each strip is as tall as the unit's top plate, so that every unit's plate
# edge keeps the same Metal5 margin beneath it.
foreach j {4 3 2 1 -1 -2 -3 -4} {
    set y [rowy $j]
    foreach side {-1 1} {
        rect metal6 [expr {$side * ([colx 8] + 0.82)}] [expr {$y - 0.82}] [expr {$side * 5.18}] [expr {$y + 0.82}]
    }
}

# Top-plate crossing
# TOPP runs down the left wall, across the centre and down the right wall,
# all on TopMetal1. TOPN crosses it once on TopMetal2.
set bottom_strip [expr {[rowy -4] - 0.82}]
set top_strip [expr {[rowy 4] + 0.82}]
rect metal6 -6.82 [expr {$yc - 0.82}] -5.18 $top_edge
rect metal6 -6.82 [expr {$yc - 0.82}] 6.82 [expr {$yc + 0.82}]
rect metal6 5.18 $bottom_strip 6.82 [expr {$yc + 0.82}]
rect metal6 5.18 [expr {$yc + 4.0}] 6.82 $top_edge
rect metal6 4.92 [expr {$yc + 4.0}] 6.82 [expr {$yc + 5.9}]
rect metal6 -6.82 $bottom_strip -5.18 [expr {$yc - 4.0}]
rect metal6 -6.82 [expr {$yc - 5.9}] -4.92 [expr {$yc - 4.0}]
rect via6 4.92 [expr {$yc + 4.0}] 6.82 [expr {$yc + 5.9}]
rect via6 -6.82 [expr {$yc - 5.9}] -4.92 [expr {$yc - 4.0}]
rect metal7 -1.0 [expr {$yc + 3.9}] 6.82 [expr {$yc + 5.9}]
rect metal7 -1.0 [expr {$yc - 5.9}] 1.0 [expr {$yc + 5.9}]
rect metal7 -6.82 [expr {$yc - 5.9}] 1.0 [expr {$yc - 3.9}]

# Dummy ring
puts "placing dummies"
set dummy_x [expr {[colx 8] + $dummy_step}]
set dummy_y [expr {[rowy 4] - $yc + $dummy_step}]
set dummies {}
foreach side {-1 1} {
    foreach k {1 2 3 4 5 6 7 8} {
        foreach vertical {-1 1} {
            lappend dummies [list [expr {$side * [colx $k]}] [expr {$yc + $vertical * $dummy_y}] 0 $vertical]
        }
    }
    foreach j {4 3 2 1 -1 -2 -3 -4} {
        lappend dummies [list [expr {$side * $dummy_x}] [rowy $j] $side 0]
    }
    foreach vertical {-1 1} {
        lappend dummies [list [expr {$side * $dummy_x}] [expr {$yc + $vertical * $dummy_y}] $side 0]
    }
}
foreach dummy $dummies {
    lassign $dummy x y dx dy
    getcell $unit child 0 0 parent ${x}um ${y}um
    # Short each dummy through its own TopVia1, placed outward and 1.1 um
    # from the MIM contact
    if {$dx != 0} {
        rect metal6 $x [expr {$y - 0.82}] [expr {$x + $dx * 2.67}] [expr {$y + 0.82}]
        rect via5 [expr {$x + $dx * 1.73}] [expr {$y - 0.31}] [expr {$x + $dx * 2.35}] [expr {$y + 0.31}]
    } else {
        rect metal6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$y + $dy * 2.67}]
        rect via5 [expr {$x - 0.31}] [expr {$y + $dy * 1.73}] [expr {$x + 0.31}] [expr {$y + $dy * 2.35}]
    }
}

# Dummy Metal5 ring, open across the channel
set ring_inner [expr {[colx 1] - 1.4}]
set ring_outer [expr {$dummy_x + 3.2}]
foreach side {-1 1} {
    rect metal5 [expr {$side * ($dummy_x - 1.4)}] [expr {$yc - $dummy_y - 1.4}] [expr {$side * $ring_outer}] [expr {$yc + $dummy_y + 1.4}]
    foreach vertical {-1 1} {
        rect metal5 [expr {$side * $ring_inner}] [expr {$yc + $vertical * ($dummy_y - 1.4)}] [expr {$side * $ring_outer}] [expr {$yc + $vertical * ($dummy_y + 3.2)}]
    }
}

# Substrate tie ring
set tie_left [expr {$dummy_x + 2.0}]
set tie_right [expr {$dummy_x + 3.5}]
set tie_bottom [expr {$yc - 34.5}]
set tie_top [expr {$yc + 26.8}]
foreach {layer inset} {psd 0 metal1 0 psc 0.25} {
    set outer [expr {$tie_right - $inset}]
    set inner [expr {$tie_left + $inset}]
    rect $layer -$outer [expr {$tie_bottom + $inset}] $outer [expr {$tie_bottom + 1.5 - $inset}]
    rect $layer -$outer [expr {$tie_top - 1.5 + $inset}] $outer [expr {$tie_top - $inset}]
    rect $layer -$outer [expr {$tie_bottom + $inset}] -$inner [expr {$tie_top - $inset}]
    rect $layer $inner [expr {$tie_bottom + $inset}] $outer [expr {$tie_top - $inset}]
}

# Dummy ring down to the tie ring
set stack_x [expr {$dummy_x + 2.7}]
foreach side {-1 1} {
    foreach j {5 4 3 2 1 -1 -2 -3 -4 -5} {
        set x [expr {$side * $stack_x}]
        set y [expr {abs($j) == 5 ? $yc + ($j > 0 ? 1 : -1) * $dummy_y : [rowy $j]}]
        foreach layer {metal2 metal3 metal4} {
            rect $layer [expr {$x - 0.3}] [expr {$y - 0.6}] [expr {$x + 0.3}] [expr {$y + 0.6}]
        }
        foreach {via dy} {via1 -0.3 via2 0.3 via3 -0.3 via4 0.3} {
            rect $via [expr {$x - 0.2}] [expr {$y + $dy - 0.2}] [expr {$x + 0.2}] [expr {$y + $dy + 0.2}]
        }
    }
}

# Bottom-plate buses
# Drops on Metal4 come down to one Metal3 line a net in the channel below the
# array, P and N lines alternating so that mirrored drops stay alike.
set line_order {P6 N6 P5 N5 P4 N4 P3 N3 P2 N2 P1 N1 P0 N0}
set line_span [expr {[colx 8] + 1.5}]
array set line_y {}
foreach net $line_order {
    set y [expr {$yc - 25.5 - 0.55 * [lsearch $line_order $net]}]
    set line_y($net) $y
    rect metal3 -$line_span [expr {$y - 0.15}] $line_span [expr {$y + 0.15}]
}
foreach tx [array names track_net] {
    set net $track_net($tx)
    set y $line_y($net)
    rect metal4 [expr {$tx - 0.13}] [expr {$y - 0.25}] [expr {$tx + 0.13}] [expr {$track_top($tx) + 1.33}]
    rect via3 [expr {$tx - 0.13}] [expr {$y - 0.15}] [expr {$tx + 0.13}] [expr {$y + 0.15}]
}

# Bottom pins
# BP0 exits under column 2, BP6 under column 8, and BN mirrors them.
puts "drawing pins"
foreach group {0 1 2 3 4 5 6} {
    foreach {prefix side} {P -1 N 1} {
        set x [expr {$side * [colx [expr {$group + 2}]]}]
        set y $line_y($prefix$group)
        rect via3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
        rect metal4 [expr {$x - 0.2}] [expr {$y + 0.25}] [expr {$x + 0.2}] 0
        pin "B$prefix$group" metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.5
    }
}

# Gain group at the top edge
# The group-4 track of column 4 carries on up and jogs in to x = 14 on
# Metal4. The group-2 track of column 1 (row 2) carries on up past group 3
# and jogs out to x = 10, away from the top-plate column at x = 6. These
# pins repeat the bottom pins of the same buses.
set jog_y [expr {$yc + 25.5}]
foreach side {-1 1} {
    foreach {group k j pin_x} {4 4 1 14.0 2 1 2 10.0} {
        set tx [track_x $side $k $j]
        set x [expr {$side * $pin_x}]
        set overshoot [expr {$x > $tx ? 0.23 : -0.23}]
        rect metal4 [expr {$tx - 0.13}] $track_top($tx) [expr {$tx + 0.13}] [expr {$jog_y + 0.26}]
        rect metal4 $tx $jog_y [expr {$x + $overshoot}] [expr {$jog_y + 0.26}]
        rect via3 [expr {$x - 0.13}] $jog_y [expr {$x + 0.13}] [expr {$jog_y + 0.26}]
        rect metal3 [expr {$x - 0.25}] [expr {$jog_y - 0.1}] [expr {$x + 0.25}] $top_edge
        set net [expr {$side < 0 ? "BP$group" : "BN$group"}]
        pin $net metal3 [expr {$x - 0.25}] [expr {$top_edge - 0.5}] [expr {$x + 0.25}] $top_edge
    }
}

# Top-plate and supply pins
pin TOPP metal6 -6.82 [expr {$top_edge - 1.0}] -5.18 $top_edge
pin TOPN metal6 5.18 [expr {$top_edge - 1.0}] 6.82 $top_edge
pin VSS metal1 -$tie_right $tie_bottom [expr {-$tie_right + 1.5}] [expr {$tie_bottom + 1.5}]

# Write
puts "writing build/layout/cdac_array"
select top cell
puts "bounding box (um): [box values]"
file mkdir build/layout
set start [pwd]
cd build/layout
load $unit
save $unit
load cdac_array
save cdac_array
gds write cdac_array.gds
cd $start
quit -noprompt
