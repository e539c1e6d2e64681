current_design sar_testseq

set period 25.0

# conversion clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 0.3 [get_ports clk]

# converter output register
# dout is clocked by CKREG a few hundred ps after the clk edge, so its minimum delay binds hold
set dout [get_ports {dout[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $dout
set_input_delay -clock clk -min 0.2 $dout
set_input_delay -clock clk -max 1.5 $dout

# tester inputs
set tester [get_ports {start scan_en rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $tester
set_input_delay -clock clk -min 0.5 $tester
set_input_delay -clock clk -max 5.0 $tester

# outputs
set_load 0.02 [all_outputs]
# cal must settle before the falling clk edge ends tracking
set_output_delay -clock clk -max 13.0 [get_ports cal]
set_output_delay -clock clk -max 5.0 [get_ports {busy done scan_out[*]}]
set_output_delay -clock clk -min 0.0 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
