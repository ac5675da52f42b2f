.subckt sense_amp rxp rxn inp inn clk rail_ok vref dout vrail vss

* input coupling
xc_couple_p rxp inp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_couple_n rxn inn sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* input bias
xr_bias_p inp vref vss sky130_fd_pr__res_high_po w=0.35 l=1300
xr_bias_n inn vref vss sky130_fd_pr__res_high_po w=0.35 l=1300

* hold to vref while rail_ok is low
* 25 kohm against the input load averages the carrier, so the hold opens within a few mv at any phase
* low-threshold switches, because they see only vref of gate drive
xm_hold_p hold_p rail_ok vref vrail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_hold_n hold_n rail_ok vref vrail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_hold_p inp hold_p vss sky130_fd_pr__res_high_po w=0.35 l=25
xr_hold_n inn hold_n vss sky130_fd_pr__res_high_po w=0.35 l=25

* input load
* about 180 fF a side in all, which divides the coil swing by ten and gives a 230 ns bias time constant
xc_load_p inp vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xc_load_n inn vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* clock buffer
* the second stage pulls up through a low-threshold pmos to keep the tail edge fast at ss_cold
xm_clock_a_n clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_clock_a_p clock_b clk vrail vrail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_clock_b_n clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_clock_b_p clock clock_b vrail vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* tail
xm_tail tail clock vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* input pair, 3 um2 a device for offset
xm_input_p drain_p inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm_input_n drain_n inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* cross-coupled latch
xm_latch_n_n latch_n latch_p drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_latch_p_n latch_p latch_n drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_latch_n_p latch_n latch_p vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_latch_p_p latch_p latch_n vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
* low-threshold devices, because a standard pmos leaves the drains short of a 1.22 v rail at -40 c
xm_precharge_latch_n latch_n clock vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.2 as=0.2 pd=1.98 ps=1.98
xm_precharge_latch_p latch_p clock vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.2 as=0.2 pd=1.98 ps=1.98
xm_precharge_drain_p drain_p clock vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.2 as=0.2 pd=1.98 ps=1.98
xm_precharge_drain_n drain_n clock vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.2 as=0.2 pd=1.98 ps=1.98

* nand sr latch
* the latch outputs drive the bottom of each stack, so their load does not depend on the held state
xm_set_a decision latch_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_set_b decision decision_b vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_set_c decision decision_b set_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_set_d set_stack latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_reset_a decision_b latch_p vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_reset_b decision_b decision vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_reset_c decision_b decision reset_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_reset_d reset_stack latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output gate, low while rail_ok is low
xm_gate_a dout_b decision vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_gate_b dout_b rail_ok vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_gate_c dout_b decision gate_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_gate_d gate_stack rail_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_out_n dout dout_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_out_p dout dout_b vrail vrail sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* wire loads
c_wire_inp inp vss 2f
c_wire_inn inn vss 2f
c_wire_clock clock vss 2f
c_wire_latch_n latch_n vss 1f
c_wire_latch_p latch_p vss 1f
c_wire_dout dout vss 2f
.ends
