* the logic's gate-level netlist in Icarus, for the test-mode benches
.subckt biax_logic clk dout rail_ok test_en scan_en scan_in scan_out inj_p inj_n vdd vss
aenter [clk dout rail_ok test_en scan_en scan_in] [clk_d dout_d rail_ok_d test_en_d scan_en_d scan_in_d] logic_input
alogic [clk_d dout_d rail_ok_d test_en_d scan_en_d scan_in_d] [scan_out_d inj_p_d inj_n_d] logic_netlist
aleave [scan_out_d inj_p_d inj_n_d] [scan_out inj_p inj_n] logic_output
.ends

* the netlist simulates with zero cell delay, so its clock-to-output time is given
* here as the kit flip-flop's, about 0.4 ns at the forced rail

* one input threshold, because an unknown on the asynchronous reset while rail_ok
* rises would leave every register unknown after release
.model logic_input adc_bridge(in_low={0.5*vforce} in_high={0.5*vforce} rise_delay=20p fall_delay=20p)
.model logic_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/biax_logic.vvp"] delay=400p
.model logic_output dac_bridge(out_low=0 out_high={vforce} out_undef={0.5*vforce} t_rise=80p t_fall=80p)
