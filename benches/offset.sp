sense amplifier input-referred offset

.param vstart=-0.05 vstop=0.05 tstart=20n tramp=1000n

* supplies and reference
vrail vrail 0 {vrail}
vref_source vref_source 0 0.9
rref vref_source vref 1k

* clock at 250 MHz through 50 ohm, capture clock inverted for the load flop
vclk clk_source 0 pulse(0 {vrail} 1n 50p 50p 1.95n 4n)
rclk clk_source clk 50
vcapture capture 0 pulse({vrail} 0 1n 50p 50p 1.95n 4n)

* slow differential ramp about vref
vin_p drive_p 0 pwl(0 {0.9+vstart/2} {tstart} {0.9+vstart/2} {tstart+tramp} {0.9+vstop/2})
vin_n drive_n 0 pwl(0 {0.9-vstart/2} {tstart} {0.9-vstart/2} {tstart+tramp} {0.9-vstop/2})
rin_p drive_p inp 100
rin_n drive_n inn 100
vrx rx 0 {vrect/2}
vhalf half 0 {vrail/2}

xdut rx rx inp inn clk vrail vref dout vrail 0 sense_amp
xload capture dout 0 0 vrail vrail q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(dout) v(drive_p) v(drive_n) v(half)
tran 100p 1030n
let level = v(half)[0]
meas tran dout_start find v(dout) at=19n
meas tran dout_end find v(dout) at=1029n

* a measure that finds no edge leaves its preset value, so nothing is printed
let t_flip = 0
let offset_mv = (v(drive_p) - v(drive_n)) * 1000
meas tran t_flip when v(dout)=v(half) rise=1 from=20n
meas tran offset_flip find offset_mv when v(dout)=v(half) rise=1 from=20n
if (t_flip > 20n) & (dout_start < level) & (dout_end > level)
  echo "offset_mv = $&offset_flip"
end
.endc
.end
