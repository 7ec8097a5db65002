current_design topaz_ctrl

# the platform takes synthesis's target period from clk_period
set clk_period 20.0
set setup_uncertainty 0.2
set hold_uncertainty 0.05
set div_period 6.0
set port_delay_max [expr {0.3 * $clk_period}]
set port_delay_min 0.0
set port_driver sg13g2_buf_4
set port_load 0.01
set derate 0.05

# clocks
create_clock -name ref -period $clk_period [get_ports ref_clk]
set_clock_uncertainty -setup $setup_uncertainty [get_clocks ref]
set_clock_uncertainty -hold $hold_uncertainty [get_clocks ref]

# div_out clocks only the Gray counter. Its period is shorter than that of
# 1.2 times band 7 at full control over N = 7, 162 MHz at the fast corner.
create_clock -name div -period $div_period [get_ports div_out]
set_clock_uncertainty -setup $setup_uncertainty [get_clocks div]
set_clock_uncertainty -hold $hold_uncertainty [get_clocks div]

# register port and outputs, from and to logic on ref
set port_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_write}]
set_driving_cell -lib_cell $port_driver [all_inputs]
set_load $port_load [all_outputs]
set_input_delay -clock ref -max $port_delay_max $port_inputs
set_input_delay -clock ref -min $port_delay_min $port_inputs
set_output_delay -clock ref -max $port_delay_max [all_outputs]
set_output_delay -clock ref -min $port_delay_min [all_outputs]

# The Gray count and both samples of the phase window cross from div to ref
# into two flip-flops each. Their data path is bounded to one div period,
# so the count moves by one bit at most between samples, and has no hold check.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref]

# rst_n releases the Gray counter while div_reset still holds div_out, so
# its recovery at the counter has no div edge to meet.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks ref] -to [get_clocks div]
set_false_path -hold -from [get_clocks ref] -to [get_clocks div]

# on-chip variation
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]
