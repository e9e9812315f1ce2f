current_design dootick_logic

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# code, over and hit settle 2.65 ns after clk at the latest Stop and can change again
# 0.1 ns after clk at ff (next Stop at the start of the range); ph_x changes when the
# phase sampler's second rank takes it, 1.25 ns after clk, so it holds 1.25 ns.
set front_end [get_ports {code[*] over hit}]
set sampler [get_ports {ph_x[*]}]
set control [get_ports {rst_n g_in[*] n2_in[*] cal_load cal_start}]
set_input_delay -max 2.7 -clock clk $front_end
set_input_delay -max 1.5 -clock clk $sampler
set_input_delay -max 1.0 -clock clk $control
set_input_delay -min 0.1 -clock clk $front_end
set_input_delay -min 0.5 -clock clk [concat $sampler $control]
set_output_delay 1.0 -clock clk [all_outputs]

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
