biax_rx quiescent current with the carrier off and the reservoir held below the clamp knee

.include spice/biax_rx.spice
.include benches/tx_link.spice
.include build/logic/biax_logic.spice

* transmitter idle, both coils attached
vtx vtx 0 {vdd}
vdata data 0 0
xtx data vtx rxp rxn 0 tx_link

* receiver, no load, logic in reset
* the reservoir is held just under the clamp's 1.6 V level, where the receiver runs;
* above it the shunt sinks the excess link power, which is not quiescent current
xrx rxp rxn vrail vref 0 clk dout rail_ok test_en scan_en scan_in scan_out biax_rx
vhold xrx.vrect 0 1.55
vreference reference 0 0.9
rreference reference vref 1k
vclock clock 0 pulse(0 {vrail} 1n 50p 50p 1.95n 4n)
rclock clock clk 50
vtest test_en 0 0
vscan_enable scan_en 0 0
vscan_in scan_in 0 0

.control
set num_threads=1
* the logic's two thousand transistors make the sparse solver the bottleneck
option klu
save vhold#branch vreference#branch rxp rxn rail_ok vrail
tran 10p 400n 0 50p
meas tran ihold avg i(vhold) from=300n to=400n
meas tran iref avg i(vreference) from=300n to=400n
meas tran rail avg v(vrail) from=300n to=400n
meas tran ready min v(rail_ok) from=300n to=400n
let difference = v(rxp) - v(rxn)
meas tran swing pp difference from=300n to=400n
if ready > 0.5 * rail
  let iq_ua = -ihold * 1e6
  let vref_ua = -iref * 1e6
  let tank_swing_mv = swing * 1e3
  echo "iq_ua = $&iq_ua"
  echo "vref_ua = $&vref_ua"
  echo "tank_swing_mv = $&tank_swing_mv"
else
  echo "the rail never came up; no figure"
end
.endc
.end
