# begam_sinc3 constraints

current_design begam_sinc3

# p1 at fs = 2.56 MHz
set clk_period 390.625
create_clock -name clk -period $clk_period [get_ports clk]

# quantizer latches
# The latches change a few ns after the strobe in mid-period, so half a period
# bounds the late arrival. The early bound is left at the edge to keep hold
# checked whatever the latch timing turns out to be.
set data_inputs [get_ports {code_du code_dd rst_n}]
set_input_delay -clock clk -max [expr {$clk_period / 2.0}] $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs

# outputs
set_output_delay -clock clk -max [expr {$clk_period / 4.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# port environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
