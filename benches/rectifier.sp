rectifier and reservoir over the coil link

.include benches/tx_link.spice

vtx vtx 0 {vdd}

* carrier, plain and with a reversal every 8 ns as in a prbs-7 stream
vcarrier carrier 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
vreversing reversing 0 pwl(0n {vdd} 0.475n {vdd} 0.525n 0 0.975n 0 1.025n {vdd} 1.475n {vdd} 1.525n 0 1.975n 0 2.025n {vdd} 2.475n {vdd} 2.525n 0 2.975n 0 3.025n {vdd} 3.475n {vdd} 3.525n 0 3.975n 0 4.025n {vdd} 4.475n {vdd} 4.525n 0 4.975n 0 5.025n {vdd} 5.475n {vdd} 5.525n 0 5.975n 0 6.025n {vdd} 6.475n {vdd} 6.525n 0 6.975n 0 7.025n {vdd} 7.475n {vdd} 7.525n 0 8.475n 0 8.525n {vdd} 8.975n {vdd} 9.025n 0 9.475n 0 9.525n {vdd} 9.975n {vdd} 10.025n 0 10.475n 0 10.525n {vdd} 10.975n {vdd} 11.025n 0 11.475n 0 11.525n {vdd} 11.975n {vdd} 12.025n 0 12.475n 0 12.525n {vdd} 12.975n {vdd} 13.025n 0 13.475n 0 13.525n {vdd} 13.975n {vdd} 14.025n 0 14.475n 0 14.525n {vdd} 14.975n {vdd} 15.025n 0 15.475n 0 15.525n {vdd} 16n {vdd}) r=0
vburst burst 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n 10)

* the receiver's tuning and the amplifier's coupling load on each receive coil
.subckt rx_load rxp rxn vss
xtuning rxp rxn tuning
ccouplep rxp inp 20f
ccouplen rxn inn 20f
cinputp inp vss 180f
cinputn inn vss 180f
rinputp inp vss 1meg
rinputn inn vss 1meg
.ends

* delivered current with vrect held at 1.6 v, taken once the gate bias has settled
xtxhold carrier vtx rxphold rxnhold 0 tx_link
xloadhold rxphold rxnhold 0 rx_load
xrecthold rxphold rxnhold vrecthold 0 rectifier
vhold vrecthold 0 1.6

* stress with reversals on and the reservoir held by the shunt clamp at its own level
* rail_up rises at 150 ns as the reset would, so the clamp catches the start untrimmed and trims after it
vrailup railupsource 0 pwl(0 0 150n 0 150.1n {vrail})
rrailup railupsource railup 1k
xtxstress reversing vtx rxpstress rxnstress 0 tx_link
xloadstress rxpstress rxnstress 0 rx_load
xrectstress rxpstress rxnstress vrectstress 0 rectifier
xclampstress vrectstress vref 0 vrectstress railup clamp

* start-up and average with the 0.68 ma sink and the shunt clamp, reversals on
xtxsink reversing vtx rxpsink rxnsink 0 tx_link
xloadsink rxpsink rxnsink 0 rx_load
xrectsink rxpsink rxnsink vrectsink 0 rectifier
xclampsink vrectsink vref 0 vrectsink railup clamp
vreference reference 0 0.9
rreference reference vref 1k
vsinksupply sinksupply 0 1.8
isinkref sinksupply sinkgate 0.68m
xsinkref sinkgate sinkgate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=2.9 as=2.9 pd=40.58 ps=40.58
xsink vrectsink sinkgate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=2.9 as=2.9 pd=40.58 ps=40.58

* carrier off after a 10 ns burst, vrect held at 1.95 v
xtxoff burst vtx rxpoff rxnoff 0 tx_link
xloadoff rxpoff rxnoff 0 rx_load
xrectoff rxpoff rxnoff vrectoff 0 rectifier
voff vrectoff 0 1.95

.control
set num_threads=1
save i(vhold) i(voff) vrectsink rxpoff rxnoff vrectstress
+ xrectstress.lower_drain_p xrectstress.lower_source_p xrectstress.lower_drain_n xrectstress.lower_source_n
+ xrectstress.upper_drain_p xrectstress.upper_source_p xrectstress.upper_drain_n xrectstress.upper_source_n
+ xrectstress.vss_switch xrectstress.vrect_switch
+ xrectstress.ngate_p xrectstress.ngate_n xrectstress.pgate_p xrectstress.pgate_n
+ xrectstress.nbias xrectstress.nref xrectstress.pbias xrectstress.pref
tran 10p 400n 0 20p

meas tran hold_a avg i(vhold) from=300n to=400n
let rect_current_ma = hold_a * 1e3
echo "rect_current_ma = $&rect_current_ma"

* measured only when vrect gets there, because a failed measure voids the run
let sink_peak = vecmax(v(vrectsink))
if sink_peak > 1.5
  meas tran rise_s when v(vrectsink)=1.5 rise=1
  let rect_rise_ns = rise_s * 1e9
  echo "rect_rise_ns = $&rect_rise_ns"
end

let vrect_peak = vecmax(v(vrectsink))
echo "vrect_peak = $&vrect_peak"

meas tran sink_avg avg v(vrectsink) from=300n to=400n
let vrect_avg = sink_avg
echo "vrect_avg = $&vrect_avg"

* each switch at its own terminals, inside the contact and strap resistance
let vr = v(vrectstress)
let ldp = v(xrectstress.lower_drain_p)
let lsp = v(xrectstress.lower_source_p)
let ldn = v(xrectstress.lower_drain_n)
let lsn = v(xrectstress.lower_source_n)
let udp = v(xrectstress.upper_drain_p)
let usp = v(xrectstress.upper_source_p)
let udn = v(xrectstress.upper_drain_n)
let usn = v(xrectstress.upper_source_n)
let lb = v(xrectstress.vss_switch)
let ub = v(xrectstress.vrect_switch)
let gnp = v(xrectstress.ngate_p)
let gnn = v(xrectstress.ngate_n)
let gpp = v(xrectstress.pgate_p)
let gpn = v(xrectstress.pgate_n)
let nb = v(xrectstress.nbias)
let nr = v(xrectstress.nref)
let pb = v(xrectstress.pbias)
let pr = v(xrectstress.pref)
let rect_stress_v = 0
foreach pair ldp-gnp ldp-lsp ldp-lb gnp-lsp gnp-lb lsp-lb ldn-gnn ldn-lsn ldn-lb gnn-lsn gnn-lb lsn-lb udp-gpp udp-usp udp-ub gpp-usp gpp-ub usp-ub udn-gpn udn-usn udn-ub gpn-usn gpn-ub usn-ub vr-pb vr-pr pb-pr nb nr nr-nb
  let terminal = vecmax(abs($pair))
  if terminal > rect_stress_v
    let rect_stress_v = terminal
    set worst_pair = $pair
  end
end
echo "rect_stress_v = $&rect_stress_v"
echo "worst terminal pair: $worst_pair"

meas tran off_a avg i(voff) from=300n to=400n
let rect_off_ua = -off_a * 1e6
echo "rect_off_ua = $&rect_off_ua"
let tank = v(rxpoff) - v(rxnoff)
meas tran tank_v pp tank from=300n to=400n
let tank_swing_mv = tank_v * 1e3
echo "tank_swing_mv = $&tank_swing_mv"
.endc
.end
