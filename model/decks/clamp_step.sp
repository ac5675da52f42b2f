shunt clamp's fast path: current after a reservoir step down and back

.include @header@
.include @netlist@

vreference reference 0 0.9
rreference reference vref 1k
vrect rect 0 pwl(0 @level@ 20n @level@ 20.1n @stepped@ 30n @stepped@ 30.1n @level@ 40n @level@)
xclamp rect vref 0 rect up clamp
vup up 0 {vrail}

.control
set num_threads=1
save i(vrect)
tran 5p 40n
let shunt = -i(vrect)
set wr_singlescale
set wr_vecnames
wrdata @table@ shunt
.endc
.end
