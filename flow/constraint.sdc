current_design march_bist

# the macro's clock, 50 MHz
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set macro_inputs [get_ports {ce we addr[*] din[*] trim[*]}]
set system_inputs [get_ports {rst_n start}]
set system_outputs [get_ports {done pass_map[*] busy}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# dout follows the macro's access time, at most 6 ns. The fastest corner reads in 2.2 ns, so
# 1 ns is kept as the earliest change.
set_input_delay -clock clk -max 6.0 [get_ports {dout[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {dout[*]}]

set_input_delay -clock clk -max [expr {0.3 * $clk_period}] $system_inputs
set_input_delay -clock clk -min 0.5 $system_inputs

set_output_delay -clock clk -max [expr {0.3 * $clk_period}] $macro_inputs
set_output_delay -clock clk -min 0.0 $macro_inputs

set_output_delay -clock clk -max [expr {0.3 * $clk_period}] $system_outputs
set_output_delay -clock clk -min 0.0 $system_outputs
