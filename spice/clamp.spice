.subckt clamp vrect vref vss sense

* level reference
* the follower's and the detector's thresholds move together over process, but the pmos
* detector's falls about twice as fast with temperature as the nmos follower's, so the
* untrimmed level falls by about 110 mV from 1.61 V at -40 C to 1.50 V at 85 C
* the follower is wide so that it runs deep in weak inversion, where its gate-source voltage
* falls faster with temperature
xload follower follower sense sense sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower follower vref gate vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xrfollower gate vss vss sky130_fd_pr__res_high_po w=0.35 l=250
xcgate gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* detector
* in weak inversion, so the shunt goes from 50 uA to 5 mA within about 100 mV of vrect
xdetector drive gate sense sense sky130_fd_pr__pfet_01v8 w=100 l=0.6 nf=10 ad=13.05 as=14.5 pd=126.1 ps=145
* xdead takes the detector current below the level, so the shunt carries nothing there
xdead drive vss vss sky130_fd_pr__res_high_po w=1 l=25
xdiode drive drive vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shunt, 50 times the diode
xshunt vrect drive vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=310.9 ps=342.9

* trim divider, 0.5625 of vrect
xtop sense tap vss sky130_fd_pr__res_high_po w=0.35 l=875
xbottom tap vss vss sky130_fd_pr__res_high_po w=0.35 l=1125

* trim integrator, rising while the tap is under vref
xinput tapside vref common vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreference integral tap common vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror tapside tapside sense sense sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput integral tapside sense sense sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail common vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xintegral integral vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* trim source
* a copy of the follower current fed back into its own source starves the follower, which
* raises the gate by at most about 100 mV however far the integrator runs; the integrator
* starts from zero, so the clamp catches the start-up untrimmed
xcopy copy follower sense sense sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=7.83 as=9.28 pd=73.74 ps=89.28
xtrim copy integral gate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
c1 drive vss 5f
c2 gate vss 3f
c3 tap vss 3f
c4 integral vss 2f
c5 follower vss 2f
.ends
