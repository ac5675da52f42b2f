biax_rx receiving a prbs-7 stream over the coil pair

.include spice/biax_rx.spice
.include benches/tx_link.spice
.include benches/load_sink.spice
.include benches/logic_idle.spice
.include benches/prbs_carrier.inc

.param clk_phase=3.2n

* transmitter
rdata data_source data 50
vtx vtx 0 {vdd}
xtx data vtx rxp rxn 0 tx_link

* receiver
xrx rxp rxn vrail vref 0 clk dout rail_ok test_en scan_en scan_in scan_out biax_rx
vreference reference 0 0.9
rreference reference vref 1k
vclock clock 0 pulse(0 {vrail} {clk_phase} 50p 50p 1.95n 4n)
rclock clock clk 50
vtest test_en 0 0
vscan_enable scan_en 0 0
vscan_in scan_in 0 0
xload vrail 0 load_sink

.control
set num_threads=1
save vrail rail_ok clk dout rxp rxn xrx.vrect xrx.xrectifier.ngate_p xrx.xrectifier.ngate_n
+ xrx.xrectifier.pgate_p xrx.xrectifier.pgate_n
tran 10p 840n 0 20p
let vrect = v(xrx.vrect)
let ngate_p = v(xrx.xrectifier.ngate_p)
let ngate_n = v(xrx.xrectifier.ngate_n)
let pgate_p = v(xrx.xrectifier.pgate_p)
let pgate_n = v(xrx.xrectifier.pgate_n)
set wr_singlescale
set wr_vecnames
wrdata stream.dat vrail vrect rail_ok clk dout rxp rxn ngate_p ngate_n pgate_p pgate_n
.endc
.end
