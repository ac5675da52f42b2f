.subckt tx_link data vtx rxp rxn vss

* buffers for leg a
xa1p a1 data vtx vtx sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=0.696 as=0.696 pd=9.89 ps=9.89
xa1n a1 data vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.189 as=0.189 pd=3.19 ps=3.19
xa2p a2 a1 vtx vtx sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 nf=2 ad=1.392 as=2.784 pd=19.78 ps=39.56
xa2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=0.754 as=0.754 pd=10.69 ps=10.69
xa3p a3 a2 vtx vtx sky130_fd_pr__pfet_01v8 w=76 l=0.15 nf=4 ad=5.51 as=8.27 pd=39.16 ps=58.74
xa3n a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=1.45 as=2.9 pd=20.58 ps=41.16

* buffers for leg b, one extra small stage for the complement
xb0p b0 data vtx vtx sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.348 as=0.348 pd=5.09 ps=5.09
xb0n b0 data vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.97 ps=1.97
xb1p b1 b0 vtx vtx sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=0.696 as=0.696 pd=9.89 ps=9.89
xb1n b1 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.189 as=0.189 pd=3.19 ps=3.19
xb2p b2 b1 vtx vtx sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 nf=2 ad=1.392 as=2.784 pd=19.78 ps=39.56
xb2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=0.754 as=0.754 pd=10.69 ps=10.69
xb3p b3 b2 vtx vtx sky130_fd_pr__pfet_01v8 w=76 l=0.15 nf=4 ad=5.51 as=8.27 pd=39.16 ps=58.74
xb3n b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=1.45 as=2.9 pd=20.58 ps=41.16

* h-bridge
* legs twice the first cut's, which starved the slow corners; the same sizes at every corner
xlap lega a3 vtx vtx sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=20 ad=21.75 as=24.66 pd=305.8 ps=349.2
xlan lega a3 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=8.7 as=11.6 pd=88.8 ps=121.2
xlbp legb b3 vtx vtx sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=20 ad=21.75 as=24.66 pd=305.8 ps=349.2
xlbn legb b3 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=8.7 as=11.6 pd=88.8 ps=121.2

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
