power sequence from carrier-on with a thevenin stand-in for the link

.include benches/load_sink.spice

* link stand-in from the driver supply
* 1.82 mA at 1.6 V and 67 ns to 1.5 V with the 0.68 mA sink at 1.62 V, 5.16 mA and 20 ns at 1.98 V
* the source impedance is the slope of the rectifier's current against a held reservoir, and the ramp stands for the rectifier's own start
* the rectifier passes no current back, so the stand-in sources only
.param link_ohm = 870
.param link_ma = {1.82 + (vdd - 1.62) * 9.28}
.param link_open = {1.6 + link_ma * 1m * link_ohm}
.param link_rise = {40n - (vdd - 1.62) * 97n}
vlink link 0 pwl(0 0 {link_rise} {link_open})
blink 0 rect i = max(v(link) - v(rect), 0) / link_ohm
xreservoir rect 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33

* power blocks as the top level wires them
vreference reference 0 pwl(0 0.9 1n 0.9)
rreference reference vref 1k
xclamp rect vref 0 rect up clamp
xbias rect 0 nbias bias
xldo rect vref rail 0 nbias up rail rearm ldo
xpor rail rect vref 0 0 ok up rearm por

* amplifier core on the rail with its injector idle, clocked as in the stream
xsense 0 0 inp inn clk ok vref dout rail 0 sense_amp
xinjector 0 0 inp inn rail 0 injector
vclock clock 0 pulse(0 {vrail} 1n 50p 50p 1.95n 4n)
rclock clock clk 50

* load, the logic and leakage on the rail, and a source that can lift the rail above its regulated level
xload rail 0 load_sink
xblocks rail 0 load_sink current=10u
vlift lift 0 pwl(0 0 1n 0)
blift 0 rail i = max(v(lift) - v(rail), 0) / 100

* wire loads
c1 rect 0 40f
c2 rail 0 40f
c3 ok 0 15f
c4 clk 0 10f
c5 dout 0 10f
c8 vref 0 20f

.control
set num_threads=1
save rail rect ok link vreference#branch
tran 0.1n 500n
let updiff = v(ok) - 0.5 * v(rail)
meas tran rail_floor when v(rail)=1.0 rise=1
meas tran lift_at when v(rail)=1.2 rise=1
meas tran release when updiff=0 rise=1 from=$&rail_floor
meas tran rect_peak max v(rect) from=0 to=500n
meas tran link_open find v(link) at=500n
let half = link_open / 2
meas tran link_half when v(link)=$&half rise=1
let seq_rect_peak = rect_peak
echo "seq_rect_peak = $&seq_rect_peak"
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

* the later cases take their times from the first case's release
if tran1.release > 0
  let open = tran1.link_open
  let rise = 2 * tran1.link_half
  let lift = tran1.lift_at
  let release = tran1.release
  let rail_floor = tran1.rail_floor
  set first = "$&release"
  set floor = "$&rail_floor"
  set open = "$&open"
  set rise = "$&rise"
  set lift = "$&lift"
  set full = "0 0 $rise $open"

  * carrier-on delayed by 100 ns with vref up and the rail down, then a 40 ns gap 50 ns after release
  let on = 100n + $rise
  let off = 100n + $first + 50n
  let back = off + 40n
  let stop = back + 300n
  let off_edge = off + 1n
  let back_edge = back + 1n
  set on = "$&on"
  set off = "$&off"
  set off_edge = "$&off_edge"
  set back = "$&back"
  set back_edge = "$&back_edge"
  set stop = "$&stop"
  alter @vlink[pwl] = [ 0 0 100n 0 $on $open $off $open $off_edge 0 $back 0 $back_edge $open ]
  tran 0.1n $stop
  let updiff = v(ok) - 0.5 * v(rail)
  meas tran vref_off avg i(vreference) from=20n to=100n
  meas tran gap_floor when v(rail)=1.0 rise=1 from=100n
  meas tran gap_release when updiff=0 rise=1 from=$&gap_floor
  let settled = gap_release + 20n
  set settled = "$&settled"
  set gap_release = "$&gap_release"
  meas tran vref_on avg i(vreference) from=$settled to=$off
  let vref_off_ua = -vref_off * 1e6
  let vref_on_ua = -vref_on * 1e6
  echo "vref_off_ua = $&vref_off_ua"
  echo "vref_on_ua = $&vref_on_ua"
  let high = v(ok) gt 0.6
  let rail_high = v(rail) * high + 1.3 * (1 - high)
  meas tran gap_low min rail_high from=$gap_release to=$stop
  meas tran gap_high max rail_high from=$gap_release to=$stop
  meas tran gap_again when updiff=0 rise=1 from=$back
  meas tran gap_peak max v(rect) from=$back to=$stop
  let seq_gap_rail_min = gap_low
  let seq_gap_rail_max = gap_high
  let seq_gap_rect_peak = gap_peak
  echo "seq_gap_rail_min = $&seq_gap_rail_min"
  echo "seq_gap_rail_max = $&seq_gap_rail_max"
  echo "seq_gap_rect_peak = $&seq_gap_rect_peak"
  if gap_again > $back
    let seq_gap_return_ns = (gap_again - $back) * 1e9
    echo "seq_gap_return_ns = $&seq_gap_return_ns"
  end

  * a 400 ns weak spell 50 ns after release, the open voltage lowered to 1.9 V, then the full link
  let off = $first + 50n
  let back = off + 400n
  let stop = back + 300n
  let off_edge = off + 1n
  let back_edge = back + 1n
  set off = "$&off"
  set off_edge = "$&off_edge"
  set back = "$&back"
  set back_edge = "$&back_edge"
  set stop = "$&stop"
  alter @vlink[pwl] = [ 0 0 $rise $open $off $open $off_edge 1.9 $back 1.9 $back_edge $open ]
  tran 0.1n $stop
  let updiff = v(ok) - 0.5 * v(rail)
  let high = v(ok) gt 0.6
  let rail_high = v(rail) * high + 1.3 * (1 - high)
  meas tran weak_low min rail_high from=$first to=$stop
  meas tran weak_high max rail_high from=$first to=$stop
  meas tran weak_rect min v(rect) from=$off to=$back
  meas tran weak_again when updiff=0 rise=1 from=$back
  meas tran weak_peak max v(rect) from=$back to=$stop
  let seq_weak_rail_min = weak_low
  let seq_weak_rail_max = weak_high
  let seq_weak_rect_min = weak_rect
  let seq_weak_rect_peak = weak_peak
  echo "seq_weak_rail_min = $&seq_weak_rail_min"
  echo "seq_weak_rail_max = $&seq_weak_rail_max"
  echo "seq_weak_rect_min = $&seq_weak_rect_min"
  echo "seq_weak_rect_peak = $&seq_weak_rect_peak"
  if weak_again > $back
    let seq_weak_return_ns = (weak_again - $back) * 1e9
    echo "seq_weak_return_ns = $&seq_weak_return_ns"
  end

  * the rail lifted towards 1.45 V for 50 ns from when it passes 1.2 V, through the reset's trip and release delay;
  * withheld is the time from the rail's return under 1.35 V to release
  let lift_edge = $lift + 1n
  let drop = $lift + 50n
  let drop_edge = drop + 1n
  let lifted = drop + 10n
  set lift_edge = "$&lift_edge"
  set drop = "$&drop"
  set drop_edge = "$&drop_edge"
  set lifted = "$&lifted"
  alter @vlink[pwl] = [ $full ]
  alter @vlift[pwl] = [ 0 0 $lift 0 $lift_edge 1.45 $drop 1.45 $drop_edge 0 ]
  tran 0.1n 600n
  let updiff = v(ok) - 0.5 * v(rail)
  meas tran over_peak max v(rail) from=$lift to=$lifted
  meas tran over_back when v(rail)=1.35 fall=1 from=$lift
  meas tran over_release when updiff=0 rise=1 from=$floor
  let seq_over_peak = over_peak
  echo "seq_over_peak = $&seq_over_peak"
  if (over_release > 0) & (over_back > 0)
    meas tran over_rail find v(rail) at=$&over_release
    let seq_over_release_ns = over_release * 1e9
    let seq_over_withheld_ns = (over_release - over_back) * 1e9
    let seq_over_rail = over_rail
    echo "seq_over_release_ns = $&seq_over_release_ns"
    echo "seq_over_withheld_ns = $&seq_over_withheld_ns"
    echo "seq_over_rail = $&seq_over_rail"
  end

  * vref ramping from zero at 50 ns to 0.9 V at 1050 ns, after carrier-on
  alter @vlift[pwl] = [ 0 0 1n 0 ]
  alter @vreference[pwl] = [ 0 0 50n 0 1050n 0.9 ]
  tran 0.1n 1500n
  let updiff = v(ok) - 0.5 * v(rail)
  meas tran late_floor when v(rail)=1.0 rise=1
  if late_floor > 0
    meas tran late_release when updiff=0 rise=1 from=$&late_floor
    if late_release > 0
      meas tran late_rail find v(rail) at=$&late_release
      let seq_late_release_ns = late_release * 1e9
      let seq_late_rail = late_rail
      echo "seq_late_release_ns = $&seq_late_release_ns"
      echo "seq_late_rail = $&seq_late_rail"
    end
  end
end
.endc
.end
