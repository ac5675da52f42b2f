* the logic as the receiver sees it outside test mode: held in reset with its
* clock gated off, so dout loads one capture flop and both injector inputs sit low
.subckt biax_logic clk dout rail_ok test_en scan_en scan_in scan_out inj_p inj_n vdd vss
xcapture vss dout vss vss vdd vdd captured sky130_fd_sc_hd__dfxtp_1
xtie_p vss vss vdd vdd tie_high_p inj_p sky130_fd_sc_hd__conb_1
xtie_n vss vss vdd vdd tie_high_n inj_n sky130_fd_sc_hd__conb_1
xtie_scan vss vss vdd vdd tie_high_scan scan_out sky130_fd_sc_hd__conb_1
.ends
