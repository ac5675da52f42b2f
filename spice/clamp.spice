.subckt clamp vrect vref vss sense rail_up

* level reference
* the detector's gate-source voltage falls with temperature faster than the follower's,
* so the untrimmed level at 1 mA falls from 1.62 V at -40 C to 1.55 V at 85 C
xload follower follower sense sense sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower follower vref gate vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xrfollower gate vss vss sky130_fd_pr__res_high_po w=0.35 l=250
xcgate gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* detector
* near weak inversion, so the shunt goes from 50 uA to 5 mA within about 110 mV of vrect
xdetector drive gate sense sense sky130_fd_pr__pfet_01v8 w=30 l=0.6 nf=3 ad=4.35 as=4.35 pd=33.16 ps=33.16
* xdead takes the detector current below the level, so the shunt carries nothing there
xdead drive vss vss sky130_fd_pr__res_high_po w=1 l=25
xdiode drive drive vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* shunt, 67 times the diode
xshunt shunt drive shunt_source vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=310.9 ps=342.9

* trim divider, 0.570 of vrect
xtop sense tap vss sky130_fd_pr__res_high_po w=0.35 l=861
xbottom tap vss vss sky130_fd_pr__res_high_po w=0.35 l=1139

* trim integrator, rising while the tap is under vref
* the tail runs only while the drive nears the shunt's threshold, so a weak link cannot wind the trim up
xinput tapside vref common vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreference integral tap common vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror tapside tapside sense sense sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput integral tapside sense sense sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=2 caps the tail, whose current reaches the gate node through the clear switch while rail_up is low
xtail common vref enabled vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four times the diode, so the trim runs on until the drive is well under the diode's threshold and
* leaves less detector current standing in xdead
xconducting enabled drive vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xintegral integral vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* trim clear
* the integrator is held at the trim device's source while rail_up is low, so every start,
* the first and each return, is caught untrimmed
xclearload clear follower sense sense sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrailsense clear rail_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclear integral clear gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim source
* a copy of the follower current fed back into its own source starves the follower, which
* raises the gate by at most about 100 mV however far the integrator runs
xcopy copy follower sense sense sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=7.83 as=9.28 pd=73.74 ps=89.28
xtrim copy integral gate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
* shunt contacts and straps
* two columns of 29 contacts at 185 ohm on its 10 drain and 11 source stripes give 0.32
* and 0.29 ohm, and a 40 um strap of 4 um met3 at 0.047 ohm a square adds 0.47 ohm a side
rshuntdrain vrect shunt 0.8
rshuntsource shunt_source vss 0.76
c1 drive vss 5f
c2 gate vss 3f
c3 tap vss 3f
c4 integral vss 2f
c5 follower vss 2f
c6 clear vss 2f
.ends
