.subckt sense_amp rxp rxn inp inn clk rail_ok vref dout vrail vss

* input coupling
* top plates on the inputs, so the bottom plate's load falls on the coil
xc_couple_p inp rxp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_couple_n inn rxn sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* input bias
xr_bias_p inp vref vss sky130_fd_pr__res_high_po w=0.35 l=1300
xr_bias_n inn vref vss sky130_fd_pr__res_high_po w=0.35 l=1300

* hold to vref while rail_ok is low
* 25 kohm against the input load averages the carrier, so the hold opens within a few mv at any phase
* low-threshold switches, because they see only vref of gate drive
* their well is vref, because on a vrail well their sources would forward-bias into it before the rail rises
xm_hold_p hold_p rail_ok vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_hold_n hold_n rail_ok vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_hold_p inp hold_p vss sky130_fd_pr__res_high_po w=0.35 l=25
xr_hold_n inn hold_n vss sky130_fd_pr__res_high_po w=0.35 l=25

* input load
* about 180 fF a side in all, which divides the coil swing by ten and gives a bias time constant of about 250 ns when drawn
xc_load_p inp vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xc_load_n inn vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* clock buffer
* both stages pull up through low-threshold pmos: a standard first stage left the precharge about 1 ns late
* from a 1.22 v rail at ss_cold, and the latch then began each decision leaning towards the last one
* both stages are sized for the drawn clock net, about 160 ps from clk to the tail at tt when drawn
xm_clock_a_n clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_clock_a_p clock_b clk vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_clock_b_n clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_clock_b_p clock clock_b vrail vrail sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=6.54 as=6.54 pd=16.36 ps=16.36

* tail
xm_tail tail clock vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* input pair, 3 um2 a device for offset, drawn as four fingers each in a common centroid
* short and wide, because the drawn drain and latch nodes need the current to resolve before the carrier turns
xm_input_p drain_p inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=4 ad=4.2 as=4.2 pd=14.8 ps=14.8
xm_input_n drain_n inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=4 ad=4.2 as=4.2 pd=14.8 ps=14.8

* cross-coupled latch
xm_latch_n_n latch_n latch_p drain_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_latch_p_n latch_p latch_n drain_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_latch_n_p latch_n latch_p vrail vrail sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_latch_p_p latch_p latch_n vrail vrail sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* precharge
* low-threshold devices, because a standard pmos leaves the drains short of a 1.22 v rail at -40 c
* 2 um wide so that the drawn latch nodes come within a few mv of each other by the next edge at ss_hot
xm_precharge_latch_n latch_n clock vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_precharge_latch_p latch_p clock vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_precharge_drain_p drain_p clock vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_precharge_drain_n drain_n clock vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nand sr latch
* the latch outputs drive the bottom of each stack, so their load does not depend on the held state
* low-threshold 3 um pull-ups and 2 um stacks, because each drawn decision net carries about 18 fF and a 1 reaches
* dout through the set gate, the slower of the two paths at ss_cold
xm_set_a decision latch_n vrail vrail sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_set_b decision decision_b vrail vrail sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_set_c decision decision_b set_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_set_d set_stack latch_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_reset_a decision_b latch_p vrail vrail sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_reset_b decision_b decision vrail vrail sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_reset_c decision_b decision reset_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_reset_d reset_stack latch_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output gate, low while rail_ok is low
* a 0 on latch_p raises dout_b directly, and the sr latch holds it through the precharge
* low-threshold pull-up on latch_p, because a standard one waits for latch_p to fall below about 0.5 v at ss_cold
* 3 um stack, because a 1 passes three in series
* 3 um pull-ups on decision and rail_ok, drawn in one strip with the output inverter's
xm_gate_a dout_b decision vrail vrail sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_gate_b dout_b rail_ok vrail vrail sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_gate_e dout_b latch_p vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_gate_c dout_b decision gate_stack_a vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_gate_f gate_stack_a latch_p gate_stack_b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_gate_d gate_stack_b rail_ok vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* latch_n balance
* the output gate's load on latch_p, tied off
xm_balance_p vrail latch_n vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_balance_n vss latch_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output inverter
xm_out_n dout dout_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_out_p dout dout_b vrail vrail sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends
