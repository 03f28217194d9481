current_design addqfe_tpseq

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# tester pins and reset, driven through a pad buffer
set inputs [list [get_ports strobe] [get_ports code_in*] [get_ports pol_in] [get_ports rst_n]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs

# outputs drive the injector's switch gates on the same die
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
