.subckt tuning rxp rxn

* two anti-parallel halves so each terminal carries one bottom plate
* 12 um square, swept for the rectifier's own capacitance at the slow corners
xhalf_p rxp rxn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xhalf_n rxn rxp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends
