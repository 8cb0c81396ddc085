# Sampling core

# Blocks stack from the bottom as cdac_array, sampsw and clkgen on one
# centre line, the P side on the left. Each block's script writes its .mag
# under build/layout, which this script places and joins.
addpath build/layout
cellname create sampling_core
load sampling_core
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

proc probe {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Pin places that clkgen's script wrote
source build/layout/clkgen.pins

# Block heights and gaps
# The 2 um gaps leave every block's edge shapes clear of the next block's.
set array_height 62.5
set switch_height 14.6
set gap 2.0
set switch_y [expr {$array_height + $gap}]
set clock_y [expr {$switch_y + $switch_height + $gap}]

# Place the blocks
puts "placing cdac_array, sampsw and clkgen"
getcell cdac_array child 0 0 parent 0 0
getcell sampsw child 0 0 parent 0um ${switch_y}um
getcell clkgen child 0 0 parent 0um ${clock_y}um

# Top plates and gain-group plates, straight down from sampsw to the array
# TOPP and TOPN stay on TopMetal1 over the gap, the shortest path that adds
# nothing beside another group's bus.
foreach side {-1 1} {
    rect metal6 [expr {$side * 5.18}] $array_height [expr {$side * 6.82}] $switch_y
    rect metal3 [expr {$side * 13.75}] $array_height [expr {$side * 14.25}] $switch_y
    rect metal3 [expr {$side * 9.75}] $array_height [expr {$side * 10.25}] $switch_y
}

# Switch gates, straight down from clkgen to sampsw
# Both routes are the same length and width, so CKN and CKP see equal load.
set switch_top [expr {$switch_y + $switch_height}]
rect metal3 -2.0 $switch_top -1.0 $clock_y
rect metal3 1.0 $switch_top 2.0 $clock_y

# Ground on the left: the array's tie ring, sampsw's and clkgen's VSS rails
set clock_vss [expr {$clock_y + ($clock_pin(rail_low) + $clock_pin(rail_high)) / 2}]
set switch_vss [expr {$switch_y + 12.6}]
set ring_top 61.8
rect metal1 -24.0 [expr {$ring_top - 1.5}] -23.0 [expr {$clock_vss + 0.4}]
rect metal1 -24.0 [expr {$switch_vss - 0.4}] -20.5 [expr {$switch_vss + 0.4}]

# VDDH on the right: sampsw's Metal1 rail up to clkgen's Metal2 rail
set switch_vddh [expr {$switch_y + 13.8}]
set clock_vddh [expr {$clock_y + ($clock_pin(rail_low) + $clock_pin(rail_high)) / 2}]
rect metal1 20.5 [expr {$switch_vddh - 0.4}] 24.0 [expr {$switch_vddh + 0.4}]
rect via1 23.3 [expr {$switch_vddh - 0.2}] 23.7 [expr {$switch_vddh + 0.2}]
rect metal2 23.0 [expr {$switch_vddh - 0.4}] 24.0 [expr {$clock_vddh + 0.4}]

# Ports
# Each port is labelled on a shape of this cell over the block's own pin.
puts "labelling ports"
pin VINP metal3 -21.0 [expr {$switch_y + 8.85}] -20.5 [expr {$switch_y + 9.15}]
pin VINN metal3 20.5 [expr {$switch_y + 8.85}] 21.0 [expr {$switch_y + 9.15}]
set clock_top [expr {$clock_y + $clock_pin(top)}]
foreach name {CLKS TRK PD} {
    set x $clock_pin($name)
    pin $name metal2 [expr {$x - 0.15}] [expr {$clock_top - 0.5}] [expr {$x + 0.15}] $clock_top
}
pin TOPP metal6 -6.82 $array_height -5.18 $switch_y
pin TOPN metal6 5.18 $array_height 6.82 $switch_y
foreach group {0 1 2 3 4 5 6} {
    set x [expr {9.3 + 3.3 * ($group + 1)}]
    pin BP$group metal4 [expr {-$x - 0.2}] 0 [expr {-$x + 0.2}] 0.5
    pin BN$group metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.5
}
set x $clock_pin(SMP)
pin SMP metal2 [expr {$x - 0.25}] $clock_y [expr {$x + 0.25}] [expr {$clock_y + 0.6}]
set x $clock_pin(right)
pin VDD metal2 [expr {$x - 1.0}] [expr {$clock_y + $clock_pin(vdd_low)}] $x [expr {$clock_y + $clock_pin(vdd_high)}]
pin VDDH metal2 23.0 [expr {$switch_top + 0.5}] 24.0 [expr {$switch_top + 1.5}]
pin VSS metal1 -24.0 [expr {$switch_top + 0.5}] -23.0 [expr {$switch_top + 1.5}]

# Switch gates, labelled for probing
probe CKN metal3 -2.0 [expr {$switch_top + 0.5}] -1.0 [expr {$switch_top + 1.5}]
probe CKP metal3 1.0 [expr {$switch_top + 0.5}] 2.0 [expr {$switch_top + 1.5}]

# Write
puts "writing build/layout/sampling_core"
select top cell
puts "bounding box (um): [box values]"
set start [pwd]
cd build/layout
save sampling_core
gds write sampling_core.gds
cd $start
quit -noprompt
