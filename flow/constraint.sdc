current_design ravik_encoder

# CLOCK
# 5 ns is the 200 MS/s stretch rate; the converter runs at 100 MS/s.
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# COMPARATOR OUTPUTS
# The SR latches change after the rising edge, and the encoder samples them on the
# falling edge. The 1.5 ns is a budget, not a measured bound of the comparator.
set_input_delay -clock clk -max 1.5 [get_ports {therm[*]}]
set_input_delay -clock clk -min 0.2 [get_ports {therm[*]}]

# SYNCHRONOUS RESET AND OUTPUTS
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ASYNCHRONOUS READY
# ready_d comes from the reference without a clock and only clears the two synchroniser
# stages, so it keeps a one-period bound and no hold or removal check. The clear that the
# second stage gives the count, ready and the output bank is timed from clk (timing.tcl).
set_max_delay -ignore_clock_latency $clk_period -from [get_ports ready_d]
set_false_path -hold -from [get_ports ready_d]
