biax_rx delivered power under a rising load, prbs-7 stream over the coil pair

.include spice/biax_rx.spice
.include benches/tx_link.spice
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

* load sink ramped from 0.5 to 3 mA once the rail has settled
vload_supply load_supply 0 1.8
iload_reference load_supply load_gate pwl(0 0.5m 400n 0.5m 1300n 3m)
xload_reference load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
xload_sink load load_gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
vload_sense vrail load 0

.control
set num_threads=1
save vrail rail_ok vload_sense#branch
tran 10p 1300n 0 20p
meas tran ready when v(rail_ok)=0.65 rise=1
meas tran exit when v(vrail)=1.22 fall=1 from=400n
meas tran load_a find i(vload_sense) at=exit
let delivered_mw = 1.22 * load_a * 1e3
echo "delivered_mw = $&delivered_mw"
.endc
.end
