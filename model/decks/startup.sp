power chain from carrier-on, the link standing in as the fitted current into the reservoir

.include @header@
.include @netlist@
.include @root@/benches/load_sink.spice

* link: the held-reservoir current at the envelope's amplitude, a * i(v / a), less the switches'
* reverse conduction while the envelope is below its settled amplitude, both growing from
* carrier-on as the rectifier's gate bias settles
venvelope envelope 0 pwl(
@envelope@
+ )
blink 0 rect i = (1 - exp(-time / @ready@)) * (v(envelope) * pwl(v(rect) / max(v(envelope), 0.02), @link_table@)
+ - max(4 * v(envelope) * (1 - v(envelope)), 0) * pwl(v(rect), @back_table@))

* reservoir as drawn in the rectifier, with its wire load
xreservoir rect 0 sky130_fd_pr__cap_mim_m3_1 w=@reservoir_w@ l=@reservoir_l@
creservoir rect 0 50f

* power blocks and the amplifier as the top level wires them
xclamp rect vref 0 rect rail_up clamp
xbias supply 0 nbias bias
xldo supply vref rail 0 nbias rail_up rail rearm ldo
vsupply rect supply 0
xpor rail rect vref 0 0 rail_ok rail_up rearm por
xsense rxp rxn inp inn clk rail_ok vref dout amplifier 0 sense_amp
vamplifier rail amplifier 0
xinjector 0 0 inp inn rail 0 injector
xload rail 0 load_sink

* coil terminals at the settled carrier's amplitude, a plain carrier for the amplifier's own current
vplus rxp 0 sin(0.8 @carrier_half@ 1g 0 0 @carrier_phase@)
vminus rxn 0 sin(0.8 @carrier_half@ 1g 0 0 @carrier_opposite@)

* bench sources as in the stream
vreference reference 0 0.9
rreference reference vref 1k
vclock clock 0 pulse(0 {vrail} @clock_phase@n 50p 50p 1.95n 4n)
rclock clock clk 50

* wire loads of the top level
c1 rect 0 40f
c2 rail 0 40f
c3 rail_ok 0 15f
c4 clk 0 10f
c5 dout 0 10f
c8 vref 0 20f

.control
set num_threads=1
save rail rect rail_ok i(vamplifier) i(vsupply)
tran 0.1n @stop@n
let vrail = v(rail)
let vrect = v(rect)
let ok = v(rail_ok)
let amplifier = i(vamplifier)
let regulator = i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata @table@ vrail vrect ok amplifier regulator
.endc
.end
