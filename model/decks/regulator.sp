regulator from a reservoir source that plays the modelled reservoir of a long stream

.include @header@
.include @netlist@
.include @root@/benches/load_sink.spice

* reservoir ramped up and held while the rail starts and settles, then the modelled level
vrect rect 0 pwl(
@levels@
+ )
xbias rect 0 nbias bias
xldo rect vref rail 0 nbias rail_up rail rearm ldo
xpor rail rect vref 0 0 rail_ok rail_up rearm por
xload rail 0 load_sink
xblocks rail 0 load_sink current=@blocks@
vreference reference 0 0.9
rreference reference vref 1k
c2 rail 0 40f
c3 rail_ok 0 15f

.control
set num_threads=1
save rail rect
tran 0.1n @stop@n
let vrail = v(rail)
let vrect = v(rect)
set wr_singlescale
set wr_vecnames
wrdata @table@ vrail vrect
.endc
.end
