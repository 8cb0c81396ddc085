# Sampling switches

cellname create sampsw
load sampsw
box 0 0 0 0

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

# Devices
# Every device keeps its gate contacts on top, facing the clock trunks, and
# its source and drain strips bare, for vias placed here. With the gate
# contacts on one side only, the generator's ring comes within 0.25 um of
# the gate ends and fails pSD.i1 and pSD.j1 (0.4), so set_y_to_guard moves
# the ring 0.2 um further out.
proc device {type name args} {
    magic::gencell sg13g2::$type $name {*}$args guard 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1 botc 0 set_y_to_guard 0.42
    set cell [instance list celldef $name]
    select cell $name
    delete
    select clear
    return $cell
}
set top_nmos [device sg13_hv_nmos TN w 3 l 0.6 nf 4]
set top_pmos [device sg13_hv_pmos TP w 5 l 0.5 nf 4]
set gain_nmos [device sg13_hv_nmos GN w 2 l 0.6 nf 1]

# Generator geometry, relative to each device's origin: strip pitch, lower
# and upper end of the source and drain strips, top of the gate contact,
# ring top row and ring side column.
array set pitch {tn 0.98 tp 0.88 gn 0.98 g2 0.98}
array set strip_low {tn -1.525 tp -2.525 gn -1.025 g2 -1.025}
array set strip_high {tn 1.335 tp 2.335 gn 0.835 g2 0.835}
array set gate_top {tn 1.705 tp 2.705 gn 1.205 g2 1.205}
array set ring_row {tn 2.115 tp 3.115 gn 1.615 g2 1.615}
array set ring_column {tn 2.47 tp 2.27 gn 1.0 g2 1.0}

# Placement, as distances from the centre line
# The lower ends of all strips line up at y = 2.1, so that the four TOPP
# drops are equal and as short as the ring allows. The PMOS well keeps about
# 1 um from both NMOS rings (NW.f1 asks 0.62). The group-2 switch (g2)
# is a copy of the group-4 one, its ring 1.1 um beyond, and its source line
# to x = 10 runs on Metal2 at y = 0.5, under the top-plate bus, because the
# group-4 line holds Metal3 at y = 1.2.
set strip_base 2.1
array set centre {tn 3.6 tp 10.34 gn 15.6 g2 19.0}
array set cell [list tn $top_nmos tp $top_pmos gn $gain_nmos g2 $gain_nmos]
foreach dev {tn tp gn g2} {
    set origin($dev) [expr {$strip_base - $strip_low($dev)}]
}

# Rows of the routing, bottom to top
set group2_line 0.5
set top_bus 1.2
set vin_bus 9.0
set ckp_trunk 9.8
set ckp_jog 10.4
set ckn_trunk 11.0
set ckn_jog 11.6
set vss_rail {12.2 13.0}
set vddh_rail {13.4 14.2}
set top_edge 14.6
set half_width 21.0
set trunk_end 19.15

puts "placing devices"
foreach side {-1 1} {
    foreach dev {tn tp gn g2} {
        set x [expr {$side * $centre($dev)}]
        getcell $cell($dev) child 0 0 parent ${x}um $origin($dev)um
    }
}

# Strip positions of a device: drains (VIN side) and sources
proc strips {dev kind} {
    global pitch
    set p $pitch($dev)
    if {$dev in {gn g2}} {
        return [expr {$kind eq "drain" ? [list [expr {-0.5 * $p}]] : [list [expr {0.5 * $p}]]}]
    }
    if {$kind eq "drain"} { return [list [expr {-2 * $p}] 0 [expr {2 * $p}]] }
    return [list [expr {-$p}] $p]
}

# Source drops
# TOPP takes the two inner strips of each switch, the sides with the
# smaller junction. GBP and GBP2 take the inner strips of the gain switches.
puts "drawing top-plate and gain-group routes"
array set drop_end [list tn [expr {$top_bus - 0.1}] tp [expr {$top_bus - 0.1}] \
    gn [expr {$top_bus - 0.155}] g2 [expr {$group2_line - 0.1}]]
foreach side {-1 1} {
    foreach dev {tn tp gn g2} {
        foreach offset [strips $dev source] {
            set x [expr {$side * ($centre($dev) - $offset)}]
            via via1 $x [expr {$strip_base + 0.15}]
            rect metal2 [expr {$x - 0.1}] [expr {$strip_base + 0.305}] [expr {$x + 0.1}] $drop_end($dev)
        }
    }

    # Top-plate bus and stack to TopMetal1
    set inner [expr {$centre(tn) - $pitch(tn)}]
    set outer [expr {$centre(tp) + $pitch(tp)}]
    rect metal2 [expr {$side * ($inner - 0.1)}] [expr {$top_bus - 0.1}] [expr {$side * ($outer + 0.1)}] [expr {$top_bus + 0.1}]
    set x [expr {$side * 6.0}]
    via via2 $x $top_bus
    rect metal3 [expr {$x - 0.2}] [expr {$top_bus - 0.2}] [expr {$x + 0.2}] [expr {$top_bus + 0.2}]
    via via3 $x $top_bus
    rect metal4 [expr {$x - 0.2}] [expr {$top_bus - 0.2}] [expr {$x + 0.2}] [expr {$top_bus + 0.2}]
    via via4 $x $top_bus
    rect via5 [expr {$x - 0.31}] [expr {$top_bus - 0.31}] [expr {$x + 0.31}] [expr {$top_bus + 0.31}]
    rect metal6 [expr {$x - 0.82}] 0 [expr {$x + 0.82}] [expr {$top_bus + 0.82}]

    # Group-4 bottom plates out at x = 14
    set x [expr {$side * ($centre(gn) - 0.5 * $pitch(gn))}]
    set pin_x [expr {$side * 14.0}]
    via via2 $x $top_bus
    rect metal3 [expr {$x + $side * 0.15}] [expr {$top_bus - 0.15}] [expr {$pin_x - $side * 0.25}] [expr {$top_bus + 0.15}]
    rect metal3 [expr {$pin_x - 0.25}] 0 [expr {$pin_x + 0.25}] [expr {$top_bus + 0.15}]

    # Group-2 bottom plates out at x = 10
    set x [expr {$side * ($centre(g2) - 0.5 * $pitch(g2))}]
    set pin_x [expr {$side * 10.0}]
    rect metal2 [expr {$x + $side * 0.1}] [expr {$group2_line - 0.1}] [expr {$pin_x - $side * 0.15}] [expr {$group2_line + 0.1}]
    via via2 $pin_x $group2_line
    rect metal3 [expr {$pin_x - 0.25}] 0 [expr {$pin_x + 0.25}] [expr {$group2_line + 0.15}]
}

# Drain risers to the input bus
puts "drawing input routes"
foreach side {-1 1} {
    foreach dev {tn tp gn g2} {
        set high [expr {$origin($dev) + $strip_high($dev)}]
        foreach offset [strips $dev drain] {
            set x [expr {$side * ($centre($dev) - $offset)}]
            via via1 $x [expr {$high - 0.15}]
            rect metal2 [expr {$x - 0.1}] [expr {$high - 0.305}] [expr {$x + 0.1}] [expr {$vin_bus + 0.155}]
            via via2 $x $vin_bus
        }
    }
    set inner [expr {$centre(tn) - 2 * $pitch(tn) - 0.15}]
    rect metal3 [expr {$side * $inner}] [expr {$vin_bus - 0.15}] [expr {$side * $half_width}] [expr {$vin_bus + 0.15}]
}

# Cross-coupled neutralizers
# The off switches' source and drain strips couple each input to its own top
# plate by 1.66 fF (extracted), so a moving input leaks 5.3 mV/V into the
# held differential during the conversion. A plate pair on each side couples
# the other side's input to the top plate by about the same, so that only
# the common mode of the two inputs leaks. The input's plate lies on Metal4
# under the top plate's Metal5 plate, which it shields from the substrate.
# The plate size sets the coupling. The inner edges differ by side, because
# the two crossings below add unlike amounts; they were set by extracting.
puts "drawing neutralizers"
array set plate_inner {-1 0.55 1 0.85}
set plate_outer 5.3
set plate_low 0.7
set plate_high 4.2
foreach side {-1 1} {
    rect metal4 [expr {$side * ($plate_inner($side) - 0.2)}] [expr {$plate_low - 0.2}] [expr {$side * ($plate_outer + 0.2)}] [expr {$plate_high + 0.7}]
    rect metal5 [expr {$side * $plate_inner($side)}] $plate_low [expr {$side * $plate_outer}] $plate_high
    rect metal5 [expr {$side * $plate_outer}] [expr {$top_bus - 0.25}] [expr {$side * 6.31}] [expr {$top_bus + 0.25}]
}
# VINN crosses to the left plate on Metal4 at y = 8, VINP to the right one
# on Metal5 at the input bus's height, so that the two crossings never meet.
via via3 2.2 $vin_bus
rect metal4 2.0 7.8 2.4 [expr {$vin_bus + 0.2}]
rect metal4 -3.7 7.8 2.4 8.2
rect metal4 -3.7 [expr {$plate_high + 0.5}] -3.3 8.2
via via3 -2.2 $vin_bus
rect metal4 -2.4 [expr {$vin_bus - 0.2}] -2.0 [expr {$vin_bus + 0.2}]
via via4 -2.2 $vin_bus
rect metal5 -2.45 [expr {$vin_bus - 0.25}] 3.75 [expr {$vin_bus + 0.25}]
rect metal5 3.25 [expr {$plate_high + 0.25}] 3.75 [expr {$vin_bus + 0.25}]
via via4 3.5 [expr {$plate_high + 0.5}]

# Clock feeds
# Each pin drops on Metal2 and jogs to the centre line before it meets its
# Metal3 trunk, so that both halves of a trunk are driven alike.
puts "drawing clock routes"
foreach {side jog trunk} [list -1 $ckn_jog $ckn_trunk 1 $ckp_jog $ckp_trunk] {
    set x [expr {$side * 1.5}]
    rect metal3 [expr {$x - 0.5}] [expr {$top_edge - 1.0}] [expr {$x + 0.5}] $top_edge
    via via2 $x [expr {$top_edge - 0.75}]
    rect metal2 [expr {$x - 0.15}] [expr {$jog - 0.15}] [expr {$x + 0.15}] [expr {$top_edge - 0.6}]
    rect metal2 [expr {$x + $side * 0.15}] [expr {$jog - 0.15}] [expr {-$side * 0.15}] [expr {$jog + 0.15}]
    rect metal2 -0.15 [expr {$trunk - 0.155}] 0.15 [expr {$jog + 0.15}]
    via via2 0 $trunk
    rect metal3 -$trunk_end [expr {$trunk - 0.15}] $trunk_end [expr {$trunk + 0.15}]
}

# Gate branches
# Each drops from its trunk to a via on the gate contact of the finger
# nearest the centre line. Both trunks run out to the group-2 switches, so
# that CKN and CKP carry the same length of Metal3.
foreach side {-1 1} {
    foreach {dev trunk} [list tn $ckn_trunk tp $ckp_trunk gn $ckn_trunk g2 $ckn_trunk] {
        set offset [expr {$dev in {gn g2} ? 0 : 0.5 * $pitch($dev)}]
        set x [expr {$side * ($centre($dev) - $offset)}]
        set pad_top [expr {$origin($dev) + $gate_top($dev)}]
        rect metal1 [expr {$x - 0.145}] [expr {$pad_top - 0.21}] [expr {$x + 0.145}] $pad_top
        via via1 $x [expr {$pad_top - 0.105}]
        rect metal2 [expr {$x - 0.1}] [expr {$pad_top - 0.265}] [expr {$x + 0.1}] [expr {$trunk + 0.155}]
        via via2 $x $trunk
    }
}

# Supply rails and ring ties
puts "drawing rails"
lassign $vss_rail vss_low vss_high
lassign $vddh_rail vddh_low vddh_high
rect metal1 -$half_width $vss_low $half_width $vss_high
rect metal1 -$half_width $vddh_low $half_width $vddh_high
foreach side {-1 1} {
    foreach dev {tn gn g2} {
        set x [expr {$side * ($centre($dev) + $ring_column($dev))}]
        rect metal1 [expr {$x - 0.15}] [expr {$origin($dev) + $ring_row($dev)}] [expr {$x + 0.15}] $vss_low
    }

    # The well tie crosses the VSS rail on Metal2
    set x [expr {$side * ($centre(tp) + $ring_column(tp))}]
    set row [expr {$origin(tp) + $ring_row(tp)}]
    rect metal1 [expr {$x - 0.15}] $row [expr {$x + 0.15}] [expr {$row + 0.51}]
    via via1 $x [expr {$row + 0.36}]
    rect metal2 [expr {$x - 0.15}] [expr {$row + 0.2}] [expr {$x + 0.15}] [expr {$vddh_low + 0.6}]
    via via1 $x [expr {$vddh_low + 0.4}]
}

# Pins
puts "drawing pins"
pin VINP metal3 -$half_width [expr {$vin_bus - 0.15}] [expr {-$half_width + 0.5}] [expr {$vin_bus + 0.15}]
pin VINN metal3 [expr {$half_width - 0.5}] [expr {$vin_bus - 0.15}] $half_width [expr {$vin_bus + 0.15}]
pin TOPP metal6 -6.82 0 -5.18 0.5
pin TOPN metal6 5.18 0 6.82 0.5
pin GBP metal3 -14.25 0 -13.75 0.5
pin GBN metal3 13.75 0 14.25 0.5
pin GBP2 metal3 -10.25 0 -9.75 0.5
pin GBN2 metal3 9.75 0 10.25 0.5
pin CKN metal3 -2.0 [expr {$top_edge - 0.5}] -1.0 $top_edge
pin CKP metal3 1.0 [expr {$top_edge - 0.5}] 2.0 $top_edge
pin VDDH metal1 -$half_width $vddh_low [expr {-$half_width + 1.0}] $vddh_high
pin VSS metal1 -$half_width $vss_low [expr {-$half_width + 1.0}] $vss_high

# Write
puts "writing build/layout/sampsw"
select top cell
puts "bounding box (um): [box values]"
file mkdir build/layout
set start [pwd]
cd build/layout
foreach name [list $top_nmos $top_pmos $gain_nmos] {
    load $name
    save $name
}
load sampsw
save sampsw
gds write sampsw.gds
cd $start
quit -noprompt
