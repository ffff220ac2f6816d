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
# latch is open while clk is low, from the same fall that registers the state
# it reads, so the path into it borrows a few ns of the low phase. The gate's
# setup check before the rise is the one that bounds it.
set_clock_gating_check -setup 0.1 -hold 0.05 [get_clocks clk]

# Enables of the gates
# The clock gate's latch and the flops that enable eq and strobe change only
# while clk is low, when their gates hold the gated clock, eq and strobe low.
# Nothing passes from them through a gate, so those paths are false. The flops
# are clocked from behind the clock gate, so they switch after the fall has
# reached the eq and strobe gates.
set_false_path -from [get_cells {gate_open*}] -to [all_outputs]
set_false_path -from [all_registers -edge_triggered] -to [get_ports {eq strobe}]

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
# strobe rises with clk, cmp reaches trim within that high phase and is
# registered at the fall. The StrongARM decides 2 mV in about 5 ns at ss_cold
# (strongarm bench), and the strobe gate and the buffers on either side add a
# few ns more, so 20 ns after the rise covers the loop. The SR latch holds
# cmp between decisions, so its earliest change is at the rise itself.
set_input_delay -clock clk -max 20 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# Reset request
# en and bias_ok reach only the synchroniser's clear pins, and their release
# is synchronised by the two flops. They are referred to clk only so that the
# bound below has a start, which replaces the recovery check, and they get no
# hold or removal check.
set_input_delay -clock clk 0 [get_ports {en bias_ok}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {en bias_ok}]
set_false_path -hold -from [get_ports {en bias_ok}]

# Trial code
# trim comes from latches that are open while eq is high, so it moves only in
# the high phase of a search. The decision reaches the DAC through them, and
# the error amplifier needs about 55 ns to settle while its output is still
# equalised, so trim must arrive 60 ns before the fall. The latches close with
# eq, before the code register switches, so trim holds through the fall into
# the core's own latches, which close 1 to 2 ns later. The bound of 240 ns
# against the rise keeps any path that could still reach trim after the fall
# within 10 ns of it.
set_output_delay -clock clk -clock_fall -max 60 [get_ports {trim[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {trim[*]}]
set_output_delay -clock clk -max 240 -add_delay [get_ports {trim[*]}]
set_output_delay -clock clk -min 0 -add_delay [get_ports {trim[*]}]

# Equalise and strobe
# eq and strobe are the gated clock ANDed with state flops, so each edge
# follows an edge of clk. Both must follow it within 5 ns, because the strobe's
# delay is part of the 20 ns that cmp is given and the integration is only
# 250 ns long. An output delay of 245 ns against the opposite edge sets that
# bound on each edge.
set_output_delay -clock clk -max 245 [get_ports {eq strobe}]
set_output_delay -clock clk -min 0 [get_ports {eq strobe}]
set_output_delay -clock clk -clock_fall -max 245 -add_delay [get_ports {eq strobe}]
set_output_delay -clock clk -clock_fall -min 0 -add_delay [get_ports {eq strobe}]

# Calibration status
# cal and ready change only at the fall that ends the calibration, and need
# only settle within that low phase, with the same 60 ns to spare.
set_output_delay -clock clk -max 60 [get_ports {cal ready}]
set_output_delay -clock clk -min 0 [get_ports {cal ready}]
