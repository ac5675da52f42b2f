regulated rail, clamp level, dip droop and reset margin under mismatch

vref source 0 0.9
rref source vref 1k

* rail at full load, then a 100 mV dip of vrect in 1 ns
vrect rect 0 pwl(0 {vrect} 1u {vrect} 1.001u {vrect-0.1})
xbias rect 0 nbias bias
xldo rect vref rail 0 nbias up rail rearm ldo
xpor rail detect vref 0 0 ok up rearm por
* the reset's reservoir input is held above its level, so its release follows the rail alone
vdetect detect 0 1.6
xsink rail sinkgate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode sinkgate sinkgate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
isink rect sinkgate 0.5m

* clamp alone sinking its design current
iclamp 0 reservoir 5m
xreservoir reservoir 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xclamp reservoir vref 0 reservoir up clamp

.control
set num_threads=1
save v(rail) v(reservoir)
tran 0.1n 1.2u
meas tran rail_avg avg v(rail) from=0.9u to=1u
meas tran rail_low min v(rail) from=1u to=1.2u
meas tran clamp_avg avg v(reservoir) from=0.9u to=1u
if rail_avg > 0
  let rail_v = rail_avg
  echo "rail_v = $&rail_v"
  let rail_droop_mv = (rail_v - rail_low) * 1000
  echo "rail_droop_mv = $&rail_droop_mv"
end
if clamp_avg > 0
  let clamp_v = clamp_avg
  echo "clamp_v = $&clamp_v"
end

* release threshold of the same instances, vrect ramped slowly so the rail follows it
alter @vrect[pwl] = [ 0 0 4u 1.5 6u 1.5 ]
save v(rail) v(up)
tran 1n 6u
let updiff = v(up) - 0.5 * v(rail)
meas tran rail_half when v(rail)=0.9 rise=1
meas tran rail_trip find v(rail) when updiff=0 rise=1 from=$&rail_half
if (rail_trip > 0) & (tran1.rail_avg > 0)
  let por_margin_v = tran1.rail_avg - rail_trip
  echo "por_margin_v = $&por_margin_v"
end
.endc
.end
