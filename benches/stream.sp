biax_rx receiving a prbs-7 stream over the coil pair

.include benches/coil_receiver.inc
.include benches/load_sink.spice

vtx vtx 0 {vdd}

xload vrail 0 load_sink

.control
set num_threads=1
save vrail rail_ok clk dout dout_captured xrx.vrect
+ xrx.xrectifier.lower_drain_p xrx.xrectifier.lower_source_p xrx.xrectifier.lower_drain_n xrx.xrectifier.lower_source_n
+ xrx.xrectifier.upper_drain_p xrx.xrectifier.upper_source_p xrx.xrectifier.upper_drain_n xrx.xrectifier.upper_source_n
+ xrx.xrectifier.vss_switch xrx.xrectifier.vrect_switch
+ xrx.xrectifier.ngate_p xrx.xrectifier.ngate_n xrx.xrectifier.pgate_p xrx.xrectifier.pgate_n
tran 10p 840n 0 20p
let vrect = v(xrx.vrect)
let lower_drain_p = v(xrx.xrectifier.lower_drain_p)
let lower_source_p = v(xrx.xrectifier.lower_source_p)
let lower_drain_n = v(xrx.xrectifier.lower_drain_n)
let lower_source_n = v(xrx.xrectifier.lower_source_n)
let upper_drain_p = v(xrx.xrectifier.upper_drain_p)
let upper_source_p = v(xrx.xrectifier.upper_source_p)
let upper_drain_n = v(xrx.xrectifier.upper_drain_n)
let upper_source_n = v(xrx.xrectifier.upper_source_n)
let vss_switch = v(xrx.xrectifier.vss_switch)
let vrect_switch = v(xrx.xrectifier.vrect_switch)
let ngate_p = v(xrx.xrectifier.ngate_p)
let ngate_n = v(xrx.xrectifier.ngate_n)
let pgate_p = v(xrx.xrectifier.pgate_p)
let pgate_n = v(xrx.xrectifier.pgate_n)
set wr_singlescale
set wr_vecnames
wrdata stream.dat vrail vrect rail_ok clk dout dout_captured lower_drain_p lower_source_p lower_drain_n lower_source_n
+ upper_drain_p upper_source_p upper_drain_n upper_source_n vss_switch vrect_switch
+ ngate_p ngate_n pgate_p pgate_n
.endc
.end
