biax_rx delivered power under a rising load, prbs-7 stream over the coil pair

.include benches/coil_receiver.inc
.include benches/load_sink.spice

vtx vtx 0 {vdd}

* load sink ramped from 0.5 to 3 mA once the rail has settled
vload_supply load_supply 0 1.8
iload_reference load_supply load_gate pwl(0 0.5m 400n 0.5m 1300n 3m)
xload load load_gate 0 load_mirror
vload_sense vrail load 0

.control
set num_threads=1
save vrail rail_ok vload_sense#branch
tran 10p 1300n 0 20p
meas tran ready when v(rail_ok)=0.65 rise=1

* power where the rail leaves its window, or at the end of the ramp if it never does
meas tran rail_low min v(vrail) from=400n to=1299n
if rail_low < 1.22
  meas tran exit when v(vrail)=1.22 fall=1 from=400n
  meas tran load_a find i(vload_sense) at=exit
  let delivered_mw = 1.22 * load_a * 1e3
else
  meas tran load_a find i(vload_sense) at=1299n
  meas tran rail_end find v(vrail) at=1299n
  let delivered_mw = rail_end * load_a * 1e3
end
echo "delivered_mw = $&delivered_mw"
.endc
.end
