biax_rx quiescent current with the carrier off, the reservoir held below the clamp's level and the clamp's trim where a start leaves it

* the reservoir is held just under the clamp's 1.6 V level, where the receiver runs;
* above it the shunt sinks the excess link power, which is not quiescent current
.param hold=1.55
* the clamp's trim is cleared while rail_up is low and then rises until the shunt's drive
* falls back, so a start at the held level leaves it part way; the first run takes it from a
* copy of the clamp, settle after rail_up rises at up_at, and the second run starts the
* receiver's trim there
.param up_at=100n settle=10u
.csparam settle_end={up_at + settle}
.csparam creep_from={up_at + settle - 1u}
.csparam settle_run={up_at + settle + 10n}
* CLK's first edge: after the first run's end, then 1 ns into the second
.param clock_start=1
* the receiver's trim, held at the operating point; the first run's value plays no part
.param trim_start=0

.include spice/biax_rx.spice
.include benches/tx_link.spice
.include build/logic/biax_logic.spice

* the clamp alone, its reservoir held from the start
vsettle settle_vrect 0 {hold}
vsettle_reference settle_reference 0 0.9
rsettle_reference settle_reference settle_vref 1k
vsettle_up settle_up 0 pwl(0 0 {up_at} 0 {up_at + 1n} {vrail})
xsettle settle_vrect settle_vref 0 settle_vrect settle_up clamp

* transmitter idle, both coils attached
vtx vtx 0 {vdd}
vdata data 0 0
xtx data vtx rxp rxn 0 tx_link

* receiver, no load, logic in reset
xrx rxp rxn vrail vref 0 clk dout rail_ok test_en scan_en scan_in scan_out biax_rx
vhold xrx.vrect 0 {hold}
.ic v(xrx.xclamp.integral)={trim_start}
vreference reference 0 0.9
rreference reference vref 1k
vclock clock 0 pulse(0 {vrail} {clock_start} 50p 50p 1.95n 4n)
rclock clock clk 50
vtest test_en 0 0
vscan_enable scan_en 0 0
vscan_in scan_in 0 0

.control
set num_threads=1
* the logic's two thousand transistors make the sparse solver the bottleneck
option klu
* first run: the trim where a start at the held level leaves it, and its creep over the last 1 us
save xsettle.integral
tran 1n $&settle_run 0 20n
meas tran trim find v(xsettle.integral) at=$&settle_end
meas tran trim_before find v(xsettle.integral) at=$&creep_from
let trim_v = trim
let trim_creep_mv = (trim - trim_before) * 1e3
echo "trim_v = $&trim_v"
echo "trim_creep_mv = $&trim_creep_mv"
* second run: the whole receiver from that trim, averaged over the last 100 ns, after the
* rail has settled from CLK's start
alterparam clock_start=1n
alterparam trim_start=$&trim
reset
save vhold#branch vreference#branch rxp rxn rail_ok vrail xrx.xclamp.integral @m.xrx.xclamp.xshunt.msky130_fd_pr__nfet_01v8[id]
tran 10p 600n 0 50p
meas tran ihold avg i(vhold) from=500n to=600n
meas tran ishunt avg @m.xrx.xclamp.xshunt.msky130_fd_pr__nfet_01v8[id] from=500n to=600n
meas tran iref avg i(vreference) from=500n to=600n
meas tran rail avg v(vrail) from=500n to=600n
meas tran ready min v(rail_ok) from=500n to=600n
let difference = v(rxp) - v(rxn)
meas tran swing pp difference from=500n to=600n
if ready > 0.5 * rail
  let iq_ua = -ihold * 1e6
  let shunt_ua = ishunt * 1e6
  let vref_ua = -iref * 1e6
  let tank_swing_mv = swing * 1e3
  echo "iq_ua = $&iq_ua"
  echo "shunt_ua = $&shunt_ua"
  echo "vref_ua = $&vref_ua"
  echo "tank_swing_mv = $&tank_swing_mv"
else
  echo "the rail never came up; no figure"
end
.endc
.end
