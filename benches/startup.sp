bias start-up on fast and slow reservoir ramps, and clamp on a fast ramp

.param tfast=10n tslow=20u tdelay=5n

* fast ramp
vfast fast 0 pwl(0 0 {tdelay} 0 {tdelay+tfast} {vrect})
xbiasfast fast 0 nbiasfast bias
vmeterfast fast meterfast 0
xmeterfast meterfast nbiasfast 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow ramp
vslow slow 0 pwl(0 0 {tdelay} 0 {tdelay+tslow} {vrect})
xbiasslow slow 0 nbiasslow bias
vmeterslow slow meterslow 0
xmeterslow meterslow nbiasslow 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regulator loads on both biases
vref source 0 0.9
rref source vref 1k
xldofast fast vref railfast 0 nbiasfast upfast railfast rearmfast ldo
xporfast railfast fast vref 0 0 okfast upfast rearmfast por
xldoslow slow vref railslow 0 nbiasslow upslow railslow rearmslow ldo
xporslow railslow slow vref 0 0 okslow upslow rearmslow por
xsinkfast railfast sinkgate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkslow railslow sinkgate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsink sinkgate 0 0.75

* clamp on an 85 mV/ns ramp with the main bias forced off
vdrive drive 0 pwl(0 0 {tdelay} 0 {tdelay+2.2/85e6} 2.2)
rdrive drive reservoir 50
xreservoir reservoir 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xclamp reservoir vref 0 reservoir upoff clamp
xbiasoff reservoir 0 nbiasoff bias
vbiasoff nbiasoff 0 0
xldooff reservoir vref railoff 0 nbiasoff upoff railoff rearmoff ldo
xporoff railoff reservoir vref 0 0 okoff upoff rearmoff por

.control
set num_threads=1

* slow ramp on a coarse step
* a bias that settles under 1 uA has not started, so it gets no figure
save i(vmeterslow)
tran 5n 20.4u
meas tran islow avg i(vmeterslow) from=20.2u to=20.4u
let ninety_slow = 0.9 * islow
meas tran tslow90 when i(vmeterslow)=ninety_slow rise=1
let slow_found = 0
if (tslow90 > 0) & (islow > 1u)
  let slow_found = 1
  let slow_ns = (tslow90 - 20.005u) * 1e9
  if slow_ns < 0
    let slow_ns = 0
  end
end

* fast ramp and clamp case
save i(vmeterfast) v(reservoir)
tran 0.05n 400n
meas tran ifast avg i(vmeterfast) from=300n to=400n
let ninety_fast = 0.9 * ifast
meas tran tfast90 when i(vmeterfast)=ninety_fast rise=1
meas tran clamp_peak max v(reservoir) from=0 to=400n

if (tran1.slow_found > 0) & (tfast90 > 5n) & (ifast > 1u)
  let bias_start_ns = (tfast90 - 5n) * 1e9
  if tran1.slow_ns > bias_start_ns
    let bias_start_ns = tran1.slow_ns
  end
  echo "bias_start_ns = $&bias_start_ns"
end
if clamp_peak > 0
  echo "clamp_ramp_peak_v = $&clamp_peak"
end
.endc
.end
