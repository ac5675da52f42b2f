regulator's settled rail against the reservoir at two loads

.include @header@
.include @netlist@
.include @root@/benches/load_sink.spice

* released, the rail's own level as rail_up; one copy at the macro's load and one 0.3 mA above it
vrect rect 0 1.6
vreference reference 0 0.9
rreference reference vref 1k
xbiasnominal rect 0 nbiasnominal bias
xldonominal rect vref nominal 0 nbiasnominal nominal nominal 0 ldo
xloadnominal nominal 0 load_sink current=@load@
xbiasheavy rect 0 nbiasheavy bias
xldoheavy rect vref heavy 0 nbiasheavy heavy heavy 0 ldo
xloadheavy heavy 0 load_sink current=@heavy@

.control
set num_threads=1
dc vrect @sweep_from@ @sweep_to@ @sweep_step@
let level = v(rect)
let rail = v(nominal)
let rail_heavy = v(heavy)
set wr_singlescale
set wr_vecnames
wrdata @table@ level rail rail_heavy
.endc
.end
