.subckt bias vrect vss nbias

* beta multiplier
xm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 pbias nbias source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 nbias pbias vrect vrect sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 pbias pbias vrect vrect sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 source vss vss sky130_fd_pr__res_high_po w=1 l=140

* start-up
xm5 kick vss vrect vrect sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm6 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 pbias kick nbias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1 vrect kick sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* the kick node follows a fast vrect edge through xc1, faster than its weak pull-up
* xm7 is low threshold because its source sits on nbias, where a regular device barely conducts at ss_cold

* wire loads
c1 nbias vss 5f
c2 pbias vss 5f
c3 kick vss 2f
.ends
