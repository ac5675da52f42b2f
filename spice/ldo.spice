.subckt ldo vrect vref vrail vss nbias rail_up sense

* error amplifier
xm1 mirror_low feedback tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=27.48 ps=41.22
xm2 gate_low reference tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=27.48 ps=41.22
xm21 mirror vref mirror_low vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=27.48 ps=41.22
xm22 gate vref gate_low vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=27.48 ps=41.22
* the cascodes are low threshold so that, with their gates on vref, the input pair keeps about 0.1 V across it
xm3 mirror mirror vrect vrect sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
xm4 gate mirror vrect vrect sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
* a 3 um tail, about 12 uA, because the drawn sense amplifier takes most of the quiescent budget
* xc2 shrinks with it to keep the crossover, without which the rail rose to 1.374 v after release at ss_hot
xm5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* start-up boost of the tail
xm6 tail boost vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm7 boost rail_up vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm8 boost rail_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc6 boost vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* the boost gate swings to vrect rather than following nbias, so it runs before the bias starts and adds no load to nbias
* the weak pull-down and xc6 fade the boost over about 100 ns, because a step of the tail kicks the feedback node, and the rail through the cascode source
* a 60 ns fade was faster than the loop without the boost settles and lifted the rail to 1.37 V at ff and 85 C

* bias detect
xm11 unbiased vss vrect vrect sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm12 unbiased nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 biased unbiased vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc5 vrect unbiased sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xm14 biased unbiased vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* soft start
xm15 preset biased vrect vrect sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=24.3 ps=36.45
xm20 gate gate preset vrect sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* until the bias starts the pass gate is held about one threshold below vrect, so it has little left to slew when the amplifier wakes
* the pass device leaks enough meanwhile to precharge the rail partway, which is harmless before release
xm16 reference unbiased vref vref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm17 reference unbiased vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1 reference vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* the ramp device's well sits on vref, whose own source keeps it biased before vrect rises

* pass device
xm18 vrail gate vrect vrect sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* compensation and gate tie
xc2 gate_low vrail sky130_fd_pr__cap_mim_m3_1 w=56 l=56
* the compensation current enters at the cascode source rather than the pass gate, so the gate carries no charge from the rail and follows vrect through xc3
xc3 vrect gate sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* output capacitor
xc4 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17

* divider, four units over nine
xr1 sense tap1 vss sky130_fd_pr__res_high_po w=1 l=58
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po w=1 l=58
xr3 tap2 tap3 vss sky130_fd_pr__res_high_po w=1 l=58
xr4 tap3 feedback vss sky130_fd_pr__res_high_po w=1 l=58
xr5 feedback low1 vss sky130_fd_pr__res_high_po w=1 l=58
xr6 low1 low2 vss sky130_fd_pr__res_high_po w=1 l=58
xr7 low2 low3 vss sky130_fd_pr__res_high_po w=1 l=58
xr8 low3 low4 vss sky130_fd_pr__res_high_po w=1 l=58
xr9 low4 low5 vss sky130_fd_pr__res_high_po w=1 l=58
xr10 low5 low6 vss sky130_fd_pr__res_high_po w=1 l=58
xr11 low6 low7 vss sky130_fd_pr__res_high_po w=1 l=58
xr12 low7 low8 vss sky130_fd_pr__res_high_po w=1 l=58
xr13 low8 vss vss sky130_fd_pr__res_high_po w=1 l=58
xc7 sense feedback sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* xc7 cancels the lag of the divider against the input gates, which overshot the start-up

* wire loads
c1 gate vss 20f
c2 feedback vss 5f
c3 tail vss 5f
c4 vrail vss 50f
.ends
