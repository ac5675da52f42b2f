.subckt rectifier rxp rxn vrect vss

* switches, each gate driven from the opposite terminal
xlower_p lower_drain_p ngate_p lower_source_p vss_switch sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=24.6 as=30.4 pd=252 ps=314
xlower_n lower_drain_n ngate_n lower_source_n vss_switch sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=24.6 as=30.4 pd=252 ps=314
xupper_p upper_drain_p pgate_p upper_source_p vrect_switch sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=36.3 pd=366 ps=381
xupper_n upper_drain_n pgate_n upper_source_n vrect_switch sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=36.3 pd=366 ps=381

* gate coupling
* the nmos gates take about half of the terminal swing, and the floors keep its low end from
* raising the off nmos's gate-to-drain voltage; the pmos gates take about four fifths, biased
* so that the top of the swing just turns the pmos off
xcouple_lower_p rxn_switch ngate_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcouple_lower_n rxp_switch ngate_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xdivide_lower_p ngate_p vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xdivide_lower_n ngate_n vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcouple_upper_p rxn_switch pgate_p sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcouple_upper_n rxp_switch pgate_n sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* gate bias feeds
xfeed_lower_p ngate_p nbias vss sky130_fd_pr__res_high_po w=0.35 l=30
xfeed_lower_n ngate_n nbias vss sky130_fd_pr__res_high_po w=0.35 l=30
xfeed_upper_p pgate_p pbias vss sky130_fd_pr__res_high_po w=0.35 l=30
xfeed_upper_n pgate_n pbias vss sky130_fd_pr__res_high_po w=0.35 l=30

* threshold references
* one branch for each type, so each needs only its own threshold of vrect and the switches
* are biased during start-up; the pmos bias is tapped about 0.25 V below its reference, so
* with the carrier off the pmos pair holds the coil at vrect and the nmos offset alone sets
* the idle current
xupper_reference pref pref vrect vrect sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xupper_tap pref pbias vss sky130_fd_pr__res_high_po w=0.35 l=260
xupper_load pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=1210
xlower_load vrect nref vss sky130_fd_pr__res_high_po w=0.35 l=1500
xlower_tap nref nfloor vss sky130_fd_pr__res_high_po w=0.35 l=160
xfloor_tap nfloor nbias vss sky130_fd_pr__res_high_po w=0.35 l=105
xlower_reference nbias nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* both bypass caps go to vss and are small, so the bias nodes follow a rising reservoir
xlower_bypass nbias vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xupper_bypass pbias vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* gate floors
* each follower holds its switch gate above about nfloor less a threshold, near vss, which
* tracks the switch's own threshold down when hot
xfloor_p vrect nfloor ngate_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16
xfloor_n vrect nfloor ngate_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16

* reservoir
xreservoir vrect vss sky130_fd_pr__cap_mim_m3_1 w=173 l=173

* contacts
* two columns of 29 contacts on each 10 um stripe, at 585 ohm a contact on p diffusion and
* 185 ohm on n diffusion: the pmos has 12 drain and 13 source stripes, the nmos 10 and 11
rupper_drain_p rxp_switch upper_drain_p 0.84
rupper_drain_n rxn_switch upper_drain_n 0.84
rupper_source_p vrect_switch upper_source_p 0.78
rupper_source_n vrect_switch upper_source_n 0.78
rlower_drain_p rxp_switch lower_drain_p 0.32
rlower_drain_n rxn_switch lower_drain_n 0.32
rlower_source_p vss_switch lower_source_p 0.29
rlower_source_n vss_switch lower_source_n 0.29

* straps
* 8 um wide for 10 mA rms at 1.5 mA/um, at 0.047 ohm a square: 30 um of met3 to each coil
* terminal, 40 um of met4 to the reservoir and 40 um of met3 to vss
rstrap_p rxp rxp_switch 0.18
rstrap_n rxn rxn_switch 0.18
rstrap_vrect vrect vrect_switch 0.24
rstrap_vss vss vss_switch 0.24

* wire loads
cwp rxp vss 15f
cwn rxn vss 15f
cwr vrect vss 50f
.ends
