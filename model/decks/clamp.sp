shunt clamp current against the reservoir, and the reservoir's capacitance

.include @header@
.include @netlist@

vreference reference 0 0.9
rreference reference vref 1k
vrect rect 0 1.6
xclamp rect vref 0 rect up clamp
vup up 0 {vrail}

* reservoir as drawn in the rectifier
vcharge charge 0 dc 1.6 ac 1
xreservoir charge 0 sky130_fd_pr__cap_mim_m3_1 w=@reservoir_w@ l=@reservoir_l@

.control
set num_threads=1
ac lin 1 10meg 10meg
let reservoir_pf = imag(-i(vcharge)) / (2 * pi * 10e6) * 1e12
echo "reservoir_pf = $&reservoir_pf"
dc vrect @sweep_from@ @sweep_to@ @sweep_step@
let level = v(rect)
let shunt = -i(vrect)
set wr_singlescale
set wr_vecnames
wrdata @table@ level shunt
.endc
.end
