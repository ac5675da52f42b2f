sense amplifier input hold released under the carrier

.param hold_phase=0
.param carrier_peak=0.9 vcm={vrect/2}
.param clock_lead=450p
.param release_phase={hold_phase}
.param t_release={41n + release_phase/360*1n}

* supplies and reference
vrail vrail 0 {vrail}
vref_source vref_source 0 0.9
rref vref_source vref 1k
vhalf half 0 {vrail/2}

* differential 1 GHz carrier through the coil's source impedance
vrx_p carrier_p 0 sin({vcm} {carrier_peak} 1g 0 0 0)
vrx_n carrier_n 0 sin({vcm} {carrier_peak} 1g 0 0 180)
rrx_p carrier_p rxp 100
rrx_n carrier_n rxn 100

* clock through 50 ohm, rising edge led so the tail switches at the carrier peak
* the drawn core decides the first bit right at every corner with 400 to 500 ps of lead
vclk clk_source 0 pulse(0 {vrail} {0.25n - 25p - clock_lead} 50p 50p 1.95n 4n)
rclk clk_source clk 50
vcapture capture 0 pulse({vrail} 0 {0.25n - 25p - clock_lead} 50p 50p 1.95n 4n)

* reset release at the chosen carrier phase
vok rail_ok 0 pulse(0 {vrail} {t_release} 100p 100p 1u 2u)

* injector idle on the inputs
xinject 0 0 inp inn vrail 0 injector

xdut rxp rxn inp inn clk rail_ok vref dout vrail 0 sense_amp
xload capture dout 0 0 vrail vrail q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(inp) v(inn) v(dout) v(half) v(rail_ok) v(clk) v(xdut.latch_p) v(xdut.latch_n)
tran 5p 47n
let level = v(half)[0]
let difference = v(inp) - v(inn)

* residual over two whole carrier periods after release
meas tran t_open when v(rail_ok)=v(half) rise=1
meas tran residual avg difference from={t_open + 0.2n} to={t_open + 2.2n}
let hold_residual_mv = residual * 1000
echo "hold_residual_mv = $&hold_residual_mv"

* first decision after release
* the carrier is positive at every sampling edge, so the right decision is a one
meas tran t_clock when v(clk)=v(half) rise=1 from={t_open}
let split_wave = v(xdut.latch_p) - v(xdut.latch_n)
meas tran split find split_wave at={t_clock + 1n}
meas tran dout_first find v(dout) at={t_clock + 1.9n}
if abs(split) > level
  if dout_first > level
    let first_bit_ok = 1
  else
    let first_bit_ok = 0
  end
  echo "first_bit_ok = $&first_bit_ok"
end
.endc
.end
