# Controller constraints

current_design ginkgo_ctrl

set period 71.4
set half_period [expr {$period / 2.0}]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# The falling-edge flops (cut and sample) take state that the rising-edge registers settled half
# a cycle earlier. They are timed as the half-cycle paths they are, with no exception.

# The flow reads this file again once the tree is built, so propagate the clock from then on
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports comp]
set_load 0.03 [all_outputs] ;# a kit buffer's input (inv_2 at most, 4.5 fF) and about 150 um of route

# Comparator decision
# The comparator fires when CLK falls in an enabled cycle and holds its result in its SR latch.
# Take COMP as valid within 25 ns of the falling edge, which leaves 10.7 ns to the next rising
# edge, and as moving no sooner than 0.5 ns after it.
set_input_delay -clock clk -clock_fall -max 25.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports comp]

# Reset release
# RST_N is asynchronous and the two-flop synchronizer takes a release at any time. Time it still
# as if a register of the system released it on CLK, between 1 ns and half a period after the
# edge, so that OpenSTA checks recovery and removal at the synchronizer and, behind it, at every
# other flop.
set_input_delay -clock clk -max $half_period [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# Lines to the analog top
# Every line must settle at the analog top's buffers within 10 ns of the clock edge that moves it,
# which leaves 25.7 ns of the half cycle to the buffers, the DAC and the switches. SAMPLE and the
# cut of the reset lines move on the falling edge and every other line on the rising one, so the
# budget is given against both edges. The lines may not move within 0.5 ns after an edge, because cmp_en
# gates the comparator clock behind the analog top's own buffer of CLK.
set line_budget 10.0
set outside [expr {$half_period - $line_budget}]
set_output_delay -clock clk -max $outside [all_outputs]
set_output_delay -clock clk -min -0.5 [all_outputs]
set_output_delay -clock clk -clock_fall -max $outside -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min -0.5 -add_delay [all_outputs]

# Derates of 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
