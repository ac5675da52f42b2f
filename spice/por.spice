.subckt por vrail vref vss rail_ok rail_up

* bias from vref
xm1 pbias pbias vrail vrail sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 pbias vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* rail divider, 1.23 V rising and 1.12 V falling
xr1 vrail upper vss sky130_fd_pr__res_high_po w=1 l=160
xr2 upper tap vss sky130_fd_pr__res_high_po w=1 l=319
xr3 tap vss vss sky130_fd_pr__res_high_po w=1 l=1305
xc2 vrail tap sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* xc2 keeps tap on its ratio while the rail ramps, because the long divider alone lagged the rail by about 15 ns at ss_cold

* hysteresis, shorts xr1 once tripped
xm3 upper tripped_b vrail vrail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator
xm4 compare tap common vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 mirror vref common vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 mirror mirror vrail vrail sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 compare mirror vrail vrail sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 common vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic levels
xm9 tripped compare vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm10 tripped compare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm11 tripped_b tripped vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xm12 tripped_b tripped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release delay
xm13 charge tripped_b vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm14 delay pbias charge vrail sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm15 delay tripped_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1 delay vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* output
xm16 held delay vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm17 held delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm18 rail_ok held vrail vrail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm19 rail_ok held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm20 rail_up held vrail vrail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm21 rail_up held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the regulator keeps its start-up boost until release, so the loop settles on the fast tail

* wire loads
c1 compare vss 3f
c2 tap vss 3f
c3 tripped vss 3f
c5 rail_up vss 5f
c4 rail_ok vss 5f
.ends
