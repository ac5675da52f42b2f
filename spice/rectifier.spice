.subckt rectifier rxp rxn vrect vss

* switches, each gate driven from the opposite terminal
xmnp rxp ngate_p vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=24.6 as=30.4 pd=252 ps=314
xmnn rxn ngate_n vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=24.6 as=30.4 pd=252 ps=314
xmpp rxp pgate_p vrect vrect sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=36.3 pd=366 ps=381
xmpn rxn pgate_n vrect vrect sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=36.3 pd=366 ps=381

* gate coupling
* the nmos gates take about half of the terminal swing, and the gate floors below keep the
* low end of it from raising the gate-to-drain voltage of the off nmos; the pmos gates take
* about four fifths against their own gate capacitance, and their bias sits far enough
* below vrect that the top of the swing just turns the pmos off
xccnp rxn ngate_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xccnn rxp ngate_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdnp ngate_p vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcdnn ngate_n vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xccpp rxn pgate_p sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xccpn rxp pgate_n sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* gate bias feeds
xrgnp ngate_p nbias vss sky130_fd_pr__res_high_po w=0.35 l=30
xrgnn ngate_n nbias vss sky130_fd_pr__res_high_po w=0.35 l=30
xrgpp pgate_p pbias vss sky130_fd_pr__res_high_po w=0.35 l=30
xrgpn pgate_n pbias vss sky130_fd_pr__res_high_po w=0.35 l=30

* threshold references
* one branch for each type, so each needs only its own threshold of vrect and the
* switches are biased during start-up
* the pmos bias is tapped about 0.15 V below its reference diode; with the carrier off the
* pmos pair holds the coil at vrect, where it sees no drain voltage, and the nmos offset
* alone sets the idle current
xpref pref pref vrect vrect sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrsp pref pbias vss sky130_fd_pr__res_high_po w=0.35 l=190
xrlp pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=1210
xrln vrect nref vss sky130_fd_pr__res_high_po w=0.35 l=1500
xrsn nref nbias vss sky130_fd_pr__res_high_po w=0.35 l=265
xnref nbias nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* both bias caps go to vss and are small, so the bias nodes do not lag far behind
* a rising reservoir; a lagging nmos bias had raised the stress during the ramp
xdcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdcp pbias vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* gate floors
* each follower holds its switch gate above about nbias less a threshold, which tracks the
* switch's own threshold; without them the gate swung to -0.23 V at ff, 85 C with a 1.62 V
* driver, where nbias is lowest, and the off nmos saw 1.99 V gate to drain
xfloorp vrect nbias ngate_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16
xfloorn vrect nbias ngate_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16

* reservoir
xres vrect vss sky130_fd_pr__cap_mim_m3_1 w=173 l=173

* wire loads
cwp rxp vss 15f
cwn rxn vss 15f
cwr vrect vss 50f
.ends
