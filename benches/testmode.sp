biax_rx production loopback with the rail forced through the pad

.include spice/biax_rx.spice
.include benches/tx_link.spice
.include benches/logic_cosim.spice

.param clk_phase=3.2n
.param scan_start={clk_phase + 768n - 1n}

* transmitter idle
vtx vtx 0 {vdd}
vdata data 0 0
xtx data vtx rxp rxn 0 tx_link

* forced rail
vforce pad 0 pwl(0 0 10n {vforce})
rpad pad vrail 2

* receiver in test mode
xrx rxp rxn vrail vref 0 clk dout rail_ok test_en scan_en scan_in scan_out biax_rx
vreference reference 0 0.9
rreference reference vref 1k
vclock clock 0 pulse(0 {vforce} {clk_phase} 50p 50p 1.95n 4n)
rclock clock clk 50
vtest test_source 0 {vforce}
rtest test_source test_en 50
vscan_enable scan_source 0 pwl(0 0 {scan_start} 0 {scan_start + 50p} {vforce})
rscan_enable scan_source scan_en 50

* pattern 11000101 on scan_in, one bit a period from scan_en, to come back behind the counts
vscan_in scan_in_source 0 pwl(0 0 {scan_start} 0 {scan_start + 50p} {vforce}
+ {scan_start + 8n} {vforce} {scan_start + 8n + 50p} 0
+ {scan_start + 20n} 0 {scan_start + 20n + 50p} {vforce}
+ {scan_start + 24n} {vforce} {scan_start + 24n + 50p} 0
+ {scan_start + 28n} 0 {scan_start + 28n + 50p} {vforce}
+ {scan_start + 32n} {vforce} {scan_start + 32n + 50p} 0)
rscan_in scan_in_source scan_in 50

.control
set num_threads=1
save vrail rail_ok clk dout scan_en scan_in scan_out
tran 10p 880n 0 20p
set wr_singlescale
set wr_vecnames
wrdata testmode.dat vrail rail_ok clk dout scan_en scan_in scan_out
.endc
.end
