# Sequencer timing constraints

current_design sar_sequencer

# Clocks
# CLKB is set to exactly a twelfth of the CLKS period (5.2083 ns) rather than
# the rounded 5.208 ns. With the rounded value the clocks drift 4 ps apart each
# frame, and the timer's search over many frames puts a CLKS edge 0.3 ns closer
# to a CLKB edge than it ever comes.
set sample_period 62.5
set bit_period [expr {$sample_period / 12.0}]
set half_bit [expr {$bit_period / 2.0}]

create_clock -name clkb -period $bit_period [get_ports clkb]

# CLKS rises and falls on CLKB falling edges, six periods apart
create_clock -name clks -period $sample_period \
    -waveform [list [expr {$half_bit + 6 * $bit_period}] [expr {$half_bit + 12 * $bit_period}]] \
    [get_ports clks]

# Allow for clock jitter
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

set block_outputs [get_ports {en[*] rst cmpen trk}]
set macro_outputs [get_ports {code[*] valid}]

set_load 0.010 $block_outputs
set_load 0.020 $macro_outputs

# Comparator decision
# DECP follows the SR latch, up to 1.5 ns for the decision at ss_cold and
# 0.3 ns for the latch and its buffer after CLKB rises. It holds its value
# until the next decision, so the earliest change is the rising edge itself.
set_input_delay -clock clkb -max 1.8 [get_ports decp]
set_input_delay -clock clkb -min 0.0 [get_ports decp]

# Group states
# STATE is settled a full period before the falling edge that captures it.
# RST, raised on that same edge, clears the groups only after the sequencer's
# clock-to-output and the switch's input gate, taken here as 0.3 ns at least.
set_input_delay -clock clkb -clock_fall -max 0.0 [get_ports {state[*]}]
set_input_delay -clock clkb -clock_fall -min 0.3 [get_ports {state[*]}]

# Power-down
# PD is asynchronous. Its assertion clears the registers directly and its
# release passes two synchroniser stages, so its paths keep a one-period bound
# and no hold check.
set_input_delay -clock clkb 0.0 [get_ports pd]
set_max_delay -ignore_clock_latency -from [get_ports pd] $bit_period
set_false_path -hold -from [get_ports pd]

# Outputs to the blocks and the macro pins
# Every output must settle 1.0 ns before the CLKB rising edge that follows its
# launch, where the comparator starts to evaluate. The 1.0 ns covers the wire
# and input gate of the block it drives, or the route to the macro pin.
set_output_delay -clock clkb -max 1.0 [concat $block_outputs $macro_outputs]
set_output_delay -clock clkb -min 0.0 [concat $block_outputs $macro_outputs]
