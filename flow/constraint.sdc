current_design otp_ctrl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# inputs come from kit buffers, outputs drive a flip-flop and wire
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.015 [all_outputs]

set_input_delay [expr {$clk_period * 0.2}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]

# RDY is asynchronous and enters through a two-stage synchroniser
set_false_path -from [get_ports otp_rdy]
