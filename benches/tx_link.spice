.subckt tx_link data vtx rxp rxn vss

* buffers for leg a
xa1p a1 data vtx vtx sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.348 as=0.348 pd=5.09 ps=5.09
xa1n a1 data vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.094 as=0.094 pd=1.94 ps=1.94
xa2p a2 a1 vtx vtx sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=1.392 as=1.392 pd=19.49 ps=19.49
xa2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.377 as=0.377 pd=5.49 ps=5.49
xa3p a3 a2 vtx vtx sky130_fd_pr__pfet_01v8 w=38 l=0.15 ad=5.51 as=5.51 pd=76.58 ps=76.58
xa3n a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.45 pd=20.58 ps=20.58

* buffers for leg b, one extra small stage for the complement
xb0p b0 data vtx vtx sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.174 as=0.174 pd=2.69 ps=2.69
xb0n b0 data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=1.13 ps=1.13
xb1p b1 b0 vtx vtx sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.348 as=0.348 pd=5.09 ps=5.09
xb1n b1 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.094 as=0.094 pd=1.94 ps=1.94
xb2p b2 b1 vtx vtx sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=1.392 as=1.392 pd=19.49 ps=19.49
xb2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.377 as=0.377 pd=5.49 ps=5.49
xb3p b3 b2 vtx vtx sky130_fd_pr__pfet_01v8 w=38 l=0.15 ad=5.51 as=5.51 pd=76.58 ps=76.58
xb3n b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.45 pd=20.58 ps=20.58

* h-bridge, 28 ohm a leg at ss_hot
xlap lega a3 vtx vtx sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=10 ad=10.88 as=12.33 pd=152.9 ps=174.6
xlan lega a3 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=4.35 as=5.8 pd=44.4 ps=60.6
xlbp legb b3 vtx vtx sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=10 ad=10.88 as=12.33 pd=152.9 ps=174.6
xlbn legb b3 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=4.35 as=5.8 pd=44.4 ps=60.6

* series tuning, 1.37 pF in all
xcta lega txp sky130_fd_pr__cap_mim_m3_1 w=37 l=37
xctb legb txn sky130_fd_pr__cap_mim_m3_1 w=37 l=37

* transmit coil
ltx txp txmid 17n
rtxs txmid txn 19
ctxs txp txn 95f
ctxoxp txp txsubp 180f
ctxsip txsubp vss 39f
rtxsip txsubp vss 920
ctxoxn txn txsubn 180f
ctxsin txsubn vss 39f
rtxsin txsubn vss 920

* receive coil
lrx rxp rxmid 17n
rrxs rxmid rxn 19
crxs rxp rxn 95f
crxoxp rxp rxsubp 180f
crxsip rxsubp vss 39f
rrxsip rxsubp vss 920
crxoxn rxn rxsubn 180f
crxsin rxsubn vss 39f
rrxsin rxsubn vss 920

klink ltx lrx 0.36

* dc path for the floating transmit coil
rtxbleed txn vss 10meg

* wire loads
cwa lega vss 20f
cwb legb vss 20f
.ends
