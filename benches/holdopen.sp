sense amplifier input hold released under the carrier, then two reversals, at the corner's rail

.param hold_phase=0
.param carrier_peak=0.9 vcm={vrect/2}
.param clock_lead=450p
.param release_phase={hold_phase}
.param t_release={41n + release_phase/360*1n}
.param t_zero=45n t_one=49n

* supplies and reference
vrail vrail 0 {vrail}
vref_source vref_source 0 0.9
rref vref_source vref 1k
vhalf half 0 {vrail/2}

* differential 1 GHz carrier through the coil's source impedance
* positive at the first sampling edge after release, then reversed in 50 ps before the second
* and again before the third
vsign sign 0 pwl(0 1 {t_zero} 1 {t_zero + 50p} -1 {t_one} -1 {t_one + 50p} 1)
bcarrier_p carrier_p 0 v={vcm} + {carrier_peak} * sin(6.283185307e9 * time) * v(sign)
bcarrier_n carrier_n 0 v={vcm} - {carrier_peak} * sin(6.283185307e9 * time) * v(sign)
rrx_p carrier_p rxp 100
rrx_n carrier_n rxn 100

* clock through 50 ohm, rising edge led so the tail switches at the carrier peak
* the drawn core decides the first bit right at every corner with 400 to 500 ps of lead
vclk clk_source 0 pulse(0 {vrail} {0.25n - 25p - clock_lead} 50p 50p 1.95n 4n)
rclk clk_source clk 50

* reset release at the chosen carrier phase
vok rail_ok 0 pulse(0 {vrail} {t_release} 100p 100p 1u 2u)

* injector idle on the inputs
xinject 0 0 inp inn vrail 0 injector

* dout's next stage, a kit flip-flop on the rail that takes each decision on the next rising edge
xdut rxp rxn inp inn clk rail_ok vref dout vrail 0 sense_amp
cdout dout 0 5f
xcapture clk dout vrail 0 0 vrail vrail q sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
save v(inp) v(inn) v(dout) v(q) v(half) v(rail_ok) v(clk)
tran 5p 61n
let level = v(half)[0]
let difference = v(inp) - v(inn)

* residual over two whole carrier periods after release
meas tran t_open when v(rail_ok)=v(half) rise=1
meas tran residual avg difference from={t_open + 0.2n} to={t_open + 2.2n}
let hold_residual_mv = residual * 1000
echo "hold_residual_mv = $&hold_residual_mv"

* first decision after release, a one, then a zero after a one and a one after a zero
* each is read at the flop's output on the second rising edge after its own
meas tran t_second when v(clk)=v(half) rise=2 from={t_open}
meas tran t_third when v(clk)=v(half) rise=3 from={t_open}
meas tran t_read_second when v(clk)=v(half) rise=4 from={t_open}
meas tran t_read_third when v(clk)=v(half) rise=5 from={t_open}
meas tran q_first find v(q) at=t_third
meas tran q_second find v(q) at=t_read_second
meas tran q_third find v(q) at=t_read_third
meas tran t_fallen when v(dout)=v(half) fall=1 from=t_second
meas tran t_risen when v(dout)=v(half) rise=1 from=t_third
if q_first > level
  let first_bit_ok = 1
else
  let first_bit_ok = 0
end
if q_second < level & q_third > level
  let reversal_bit_ok = 1
else
  let reversal_bit_ok = 0
end
let fall_delay = t_fallen - t_second
let rise_delay = t_risen - t_third
if fall_delay > rise_delay
  let reversal_delay_ns = fall_delay * 1e9
else
  let reversal_delay_ns = rise_delay * 1e9
end
echo "first_bit_ok = $&first_bit_ok"
echo "reversal_bit_ok = $&reversal_bit_ok"
echo "reversal_delay_ns = $&reversal_delay_ns"
.endc
.end
