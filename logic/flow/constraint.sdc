# swaldo controller constraints

# Calibration clock, 2 MHz
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Time the built tree once it exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Clock gate
# The AND of clk and the latch output must be checked as a clock gate. The
# latch opens on the same fall of clk that closes the gate, so the hold check
# is the tight one.
set_clock_gating_check -setup 0.1 -hold 0.05 [get_clocks clk]

# Input drivers
# cmp and bias_ok come through the core's buf_1 cells, clk and en from the pins.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports en]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {bias_ok cmp}]

# Output loads
# Each output drives a buf and an inv of the core (at most 6.2 fF) and the wire
# to the switch it controls.
set_load 0.01 [all_outputs]

# Comparator decision
# strobe rises on the fall of clk and cmp is read at the next rise. The
# StrongARM decides 2 mV in about 5 ns at ss_cold (strongarm bench), and the
# strobe flop and the buffers on either side add a few ns more, so 20 ns after
# the fall covers the loop. cmp moves only after a strobe edge, so its earliest
# change is at the fall itself.
set_input_delay -clock clk -clock_fall -max 20 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# Reset request
# en and bias_ok reach only the synchroniser's clear pins, and their release
# is synchronised by the two flops. They are referred to clk only so that the
# bound below has a start, which replaces the recovery check, and they get no
# hold or removal check.
set_input_delay -clock clk 0 [get_ports {en bias_ok}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {en bias_ok}]
set_false_path -hold -from [get_ports {en bias_ok}]

# Switch controls
# trim, eq, cal and ready change on the rise, and the error amplifier needs
# about 55 ns to settle before the comparator is strobed on the next fall.
set_output_delay -clock clk -clock_fall -max 60 [get_ports {cal eq trim[*] ready}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {cal eq trim[*] ready}]

# Comparator strobe
# strobe leaves on the fall and must leave the StrongARM its 20 ns before cmp
# is read at the rise.
set_output_delay -clock clk -max 20 [get_ports strobe]
set_output_delay -clock clk -min 0 [get_ports strobe]
