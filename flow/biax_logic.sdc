create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty 0.10 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# dout comes from the sense amplifier's latch, which resolves 0.1 to 0.8 ns after
# the rising edge; the logic takes it on the falling edge half a period later
set_input_delay -clock clk -max 0.80 [get_ports dout]
set_input_delay -clock clk -min 0.10 [get_ports dout]

# the injected step must have settled on the inputs 0.5 ns before the rising
# sampling edge, and must not move until 0.2 ns after it
set_output_delay -clock clk -max 0.50 [get_ports {inj_p inj_n}]
set_output_delay -clock clk -min -0.20 [get_ports {inj_p inj_n}]

# scan
set_input_delay -clock clk -max 1.00 [get_ports {scan_en scan_in}]
set_input_delay -clock clk -min 0.10 [get_ports {scan_en scan_in}]
set_output_delay -clock clk -max 1.00 [get_ports scan_out]
set_output_delay -clock clk -min 0.00 [get_ports scan_out]

# rail_ok and test_en only assert the reset at once; their release passes the
# two-stage synchroniser, and test_en reaches the clock gate while the clock is low
set_false_path -from [get_ports {rail_ok test_en}]

set_load 0.010 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
