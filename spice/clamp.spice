.subckt clamp vrect vref vss sense

* threshold divider, tap at 0.523 of vrect
xr1 sense tap vss sky130_fd_pr__res_high_po w=1 l=512
xr2 tap vss vss sky130_fd_pr__res_high_po w=1 l=561
xc1 sense tap sky130_fd_pr__cap_mim_m3_1 w=13 l=16.5
* xc1 is above the resistor ratio to make up for the detector gates on tap, so tap keeps its ratio on fast ramps
xc2 tap vss sky130_fd_pr__cap_mim_m3_1 w=13 l=12.4

* detector
xm1 mirror vref common vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 hold tap common vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 mirror mirror sense sense sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 hold mirror sense sense sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 common vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr3 sense hold vss sky130_fd_pr__res_high_po w=0.35 l=600

* compensation
xc3 sense compensation sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xr5 compensation hold vss sky130_fd_pr__res_high_po w=1 l=29

* driver
xm6 drive hold sense sense sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr4 drive vss vss sky130_fd_pr__res_high_po w=1 l=29

* fast level path
* the wider vref side and the 2:1 mirror set the trip near 1.85 V, above the loop level
xm8 fastdiode tap fastcommon vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 fastout vref fastcommon vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm10 fastdiode fastdiode sense sense sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm11 fastout fastdiode sense sense sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm12 fastcommon vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm13 fastout fastout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm14 fastbar fastout vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr6 sense fastbar vss sky130_fd_pr__res_high_po w=0.35 l=650
xm15 drive fastbar sense sense sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shunt
xm7 vrect drive vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=35.8 ps=47.7

* wire loads
c1 hold vss 3f
c2 drive vss 5f
c3 tap vss 3f
c4 fastout vss 2f
c5 fastbar vss 2f
.ends
