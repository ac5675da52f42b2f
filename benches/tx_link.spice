.subckt tx_link data vtx rxp rxn vss

* buffers for leg a
xa1p a1 data vtx vtx sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=1.305 as=1.305 pd=18.29 ps=18.29
xa1n a1 data vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=6.29 ps=6.29
xa2p a2 a1 vtx vtx sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=2.61 as=3.915 pd=37.16 ps=55.74
xa2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=0.87 as=1.74 pd=12.58 ps=25.16
* last stage at a fan-out of two into the legs, for 50 ps gate edges at ss_hot
xa3p a3 a2 vtx vtx sky130_fd_pr__pfet_01v8 w=135 l=0.15 nf=14 ad=9.787 as=11.19 pd=139.1 ps=158.9
xa3n a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=6 ad=3.262 as=4.35 pd=46.74 ps=62.32

* buffers for leg b, one extra small stage for the complement
xb0p b0 data vtx vtx sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.6525 as=0.6525 pd=9.29 ps=9.29
xb0n b0 data vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=3.29 ps=3.29
xb1p b1 b0 vtx vtx sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=1.305 as=1.305 pd=18.29 ps=18.29
xb1n b1 b0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=6.29 ps=6.29
xb2p b2 b1 vtx vtx sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=2.61 as=3.915 pd=37.16 ps=55.74
xb2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=0.87 as=1.74 pd=12.58 ps=25.16
xb3p b3 b2 vtx vtx sky130_fd_pr__pfet_01v8 w=135 l=0.15 nf=14 ad=9.787 as=11.19 pd=139.1 ps=158.9
xb3n b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=6 ad=3.262 as=4.35 pd=46.74 ps=62.32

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
