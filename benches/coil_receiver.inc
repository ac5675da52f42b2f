* the receiver over the coil pair in normal operation, shared by stream and power

* clk rises 2.9 ns into each bit, the middle of the slow corners' error-free window
.param clk_phase=2.9n

.include spice/biax_rx.spice
.include benches/tx_link.spice
.include benches/logic_idle.spice
.include benches/prbs_carrier.inc

* transmitter, its supply vtx given by the deck
rdata data_source data 50
xtx data vtx rxp rxn 0 tx_link

* receiver
xrx rxp rxn vrail vref 0 clk dout rail_ok test_en scan_en scan_in scan_out biax_rx
vreference reference 0 0.9
rreference reference vref 1k
vclock clock 0 pulse(0 {vrail} {clk_phase} 50p 50p 1.95n 4n)
rclock clock clk 50

* the next stage of dout: a kit flip-flop on the rail, which takes each decision on the
* rising clk edge after its own sampling edge
cdout dout 0 5f
xcapture clk dout vrail 0 0 vrail vrail dout_captured sky130_fd_sc_hd__dfrtp_1

vtest test_en 0 0
vscan_enable scan_en 0 0
vscan_in scan_in 0 0
