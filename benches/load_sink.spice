.subckt load_mirror sink reference vss
xreference reference reference vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
xsink sink reference vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
.ends

.subckt load_sink sink vss current=0.5m
vsupply supply vss 1.8
iref supply reference {current}
xmirror sink reference vss load_mirror
.ends
