create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty 0.10 [get_clocks clk]
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# the flow sources this file again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_load 0.010 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]

# dout changes 0.7 to 1.7 ns after the rising edge at the clk pin on the test rails,
# and the next rising edge takes it; behind the tree's latency that edge comes
# after the next decision has begun, so the hold check pads the path
set_input_delay -clock clk -max 2.00 [get_ports dout]
set_input_delay -clock clk -min 0.60 [get_ports dout]

# the injected step must have settled on the inputs 0.5 ns before the rising
# sampling edge, and must not move until 0.2 ns after it
set_output_delay -clock clk -max 0.50 [get_ports {inj_p inj_n}]
set_output_delay -clock clk -min -0.20 [get_ports {inj_p inj_n}]

# scan
set_input_delay -clock clk -max 1.00 [get_ports {scan_en scan_in}]
set_input_delay -clock clk -min 0.10 [get_ports {scan_en scan_in}]
# the chain shifts on the falling edge and the tester strobes scan_out at the next
# falling edge, just before the following shift, as the testmode bench reads it
set_output_delay -clock clk -clock_fall -max 0.50 [get_ports scan_out]
set_output_delay -clock clk -clock_fall -min -0.50 [get_ports scan_out]

# test mode and reset
set_input_delay -clock clk -max 1.00 [get_ports {rail_ok test_en}]
set_input_delay -clock clk -min 0.10 [get_ports {rail_ok test_en}]

# rail_ok and test_en assert the reset at once, and its release passes the
# two-stage synchronisers, so their paths into the clear pins are not timed;
# every other register's clear comes from a synchroniser's output, so this
# names the synchronisers without depending on their register names
set_false_path -from [get_ports {rail_ok test_en}] -to [all_registers -async_pins]

# test_en is static in test mode and reaches the clock gate while clk is low,
# where the gate's own latch holds it through the high phase
set gate_enable [get_pins -quiet clock_gate/GATE]
if {[llength $gate_enable] != 1} {
  error "biax_logic.sdc: no clock_gate/GATE pin"
}
set_false_path -from [get_ports test_en] -to $gate_enable
