current_design sicapo_ctrl

set period 100.0

# clock
# The clock generator gates CLK with PD in an and2b_2 and feeds the logic from it.
create_clock -name clk -period $period [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2b_2 -pin X [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# CLK may run at 45 to 55% duty, so either phase can be 45 ns. A transfer between the two
# edges gets 5 ns more setup uncertainty than the 50 ns of the nominal waveform.
foreach {from to} {-rise_from -fall_to -fall_from -rise_to} {
    set_clock_uncertainty -setup $from [get_clocks clk] $to [get_clocks clk] 5.5
    set_clock_uncertainty -hold $from [get_clocks clk] $to [get_clocks clk] 0.1
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# stage digits
# Each digit comes from a comparator's output latch, which fires 0.5 ns into its decision
# phase and holds until the same phase of the next cycle. The clock generator, latch wait,
# decision and decode take 6 ns at ss_cold, so a bound of 10 ns after the edge that starts
# the phase leaves the comparators 4 ns of margin, and 0.5 ns is the earliest a digit can
# change.
set odd_stages [get_ports {stage1[*] stage3[*] stage5[*] stage7[*]}]
set even_stages [get_ports {stage2[*] stage4[*] stage6[*] stage8[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [concat $odd_stages $even_stages]

# stages 1, 3, 5 and 7 decide while CLK is low and are taken on its rising edge
set_input_delay -clock clk -clock_fall -max 10.0 $odd_stages
set_input_delay -clock clk -clock_fall -min 0.5 $odd_stages

# stages 2, 4, 6 and 8 decide while CLK is high and are taken on its falling edge
set_input_delay -clock clk -max 10.0 $even_stages
set_input_delay -clock clk -min 0.5 $even_stages

# power-down
# PD sets the reset synchroniser asynchronously and its release is synchronised, so only
# its wire delay is bounded. The input delay only gives the port a clock, and the bound
# replaces its recovery check.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports pd]
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# outputs
# D and DV must be valid 20 ns after the rising edge, so that the user may take them on
# either edge of CLK at 45% duty, and must not change before that edge.
set_load 0.05 [all_outputs]
set_output_delay -clock clk -max [expr {$period - 20.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
