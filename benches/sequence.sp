power sequence from carrier-on with a thevenin stand-in for the link

.include benches/load_sink.spice

* link stand-in from the driver supply
* 1.82 mA at 1.6 V and 67 ns to 1.5 V with the 0.68 mA sink at 1.62 V, 5.16 mA and 20 ns at 1.98 V
* the source impedance is the slope of the rectifier's current against a held reservoir, and the ramp stands for the rectifier's own start
.param link_ohm = 870
.param link_ma = {1.82 + (vdd - 1.62) * 9.28}
.param link_open = {1.6 + link_ma * 1m * link_ohm}
.param link_rise = {40n - (vdd - 1.62) * 97n}
vlink link 0 pwl(0 0 {link_rise} {link_open})
rlink link rect {link_ohm}
xreservoir rect 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33

* power blocks as the top level wires them
vreference reference 0 0.9
rreference reference vref 1k
xclamp rect vref 0 rect clamp
xbias rect 0 nbias bias
xldo rect vref rail 0 nbias up rail ldo
xpor rail vref 0 ok up por

* load and on-rail blocks
xload rail 0 load_sink
xblocks rail 0 load_sink current=50u

* wire loads
c1 rect 0 40f
c2 rail 0 40f
c3 ok 0 15f

.control
set num_threads=1
save v(rail) v(rect) v(ok)
tran 0.1n 500n
let updiff = v(ok) - 0.5 * v(rail)
meas tran rail_floor when v(rail)=1.0 rise=1
meas tran release when updiff=0 rise=1 from=$&rail_floor
if release > 0
  let release_ns = release * 1e9
  echo "release_ns = $&release_ns"
  meas tran after_low min v(rail) from=$&release to=500n
  meas tran after_high max v(rail) from=$&release to=500n
  let seq_rail_min = after_low
  let seq_rail_max = after_high
  echo "seq_rail_min = $&seq_rail_min"
  echo "seq_rail_max = $&seq_rail_max"
end
meas tran rect_low min v(rect) from=100n to=500n
let seq_rect_min = rect_low
echo "seq_rect_min = $&seq_rect_min"

* the fast corner's link at every corner, 5.16 mA at 1.6 V through the same 870 ohm
alter @vlink[pwl] = [ 0 0 5n 6.09 ]
tran 0.1n 500n
let updiff = v(ok) - 0.5 * v(rail)
meas tran strong_floor when v(rail)=1.0 rise=1
meas tran strong_release when updiff=0 rise=1 from=$&strong_floor
if strong_release > 0
  meas tran strong_low min v(rail) from=$&strong_release to=500n
  meas tran strong_high max v(rail) from=$&strong_release to=500n
  let seq_strong_rail_min = strong_low
  let seq_strong_rail_max = strong_high
  echo "seq_strong_rail_min = $&seq_strong_rail_min"
  echo "seq_strong_rail_max = $&seq_strong_rail_max"
end
.endc
.end
