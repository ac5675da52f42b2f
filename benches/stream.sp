biax_rx receiving a prbs-7 stream over the coil pair

.include benches/coil_receiver.inc
.include benches/load_sink.spice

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
