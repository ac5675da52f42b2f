.subckt ldo vrect vref vrail vss nbias rail_up sense rearm

* error amplifier
xm_input_feedback mirror_low feedback tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=27.48 ps=41.22
xm_input_reference gate_low reference tail vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=27.48 ps=41.22
xm_cascode_mirror mirror vref mirror_low vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=27.48 ps=41.22
xm_cascode_gate gate vref gate_low vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=27.48 ps=41.22
* the cascodes are low threshold so that, with their gates on vref, the input pair keeps about 0.1 V across it
xm_mirror_diode mirror mirror vrect vrect sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
xm_mirror_output gate mirror vrect vrect sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
xm_tail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* the tail is about 12 uA; xc_compensation is sized with it for the crossover

* start-up boost of the tail, on while rail_up is low
xm_boost_tail tail boost vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm_boost_charge boost rail_up vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_boost_fade boost rail_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc_boost boost vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* the boost gate swings to vrect, so the boost runs before the bias starts and loads nothing on nbias
* the boost fades over about 100 ns after release, because a step of the tail kicks the feedback node and,
* through the cascode source, the rail

* bias detect, unbiased high until the bias starts or while rearm is high
xm_detect_pullup unbiased vss vrect vrect sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_detect_sense unbiased nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_detect vrect unbiased sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xm_biased_p biased unbiased vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_biased_n biased unbiased vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* rearm, from the reset when the reservoir sags
xm_rearm_b_p rearm_b rearm vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_rearm_b_n rearm_b rearm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_rearm_detect unbiased rearm_b vrect vrect sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rearm_reference reference rearm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_rearm_gate gate rearm_b vrect vrect sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9
* while rearm is high the pass device is off, so the rail's load no longer drains the reservoir

* soft start
xm_preset_switch preset biased vrect vrect sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=24.3 ps=36.45
xm_preset_diode gate gate preset vrect sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* until the bias starts the pass gate is held about one threshold below vrect, so it has little left to slew
* when the amplifier wakes; the pass device leaks enough meanwhile to precharge the rail partway
xm_ramp reference unbiased vref vref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_ramp_reset reference unbiased vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc_ramp reference vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* the ramp device's well sits on vref, whose own source keeps it biased before vrect rises

* pass device
xm_pass vrail gate vrect vrect sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* compensation and gate tie
xc_compensation gate_low vrail sky130_fd_pr__cap_mim_m3_1 w=56 l=56
* the compensation current enters at the cascode source rather than the pass gate, so the gate carries
* no charge from the rail and follows vrect through xc_gate_tie
xc_gate_tie vrect gate sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* output capacitor
xc_output vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17

* divider, four units over nine
xr_divider1 sense tap1 vss sky130_fd_pr__res_high_po w=1 l=116
xr_divider2 tap1 tap2 vss sky130_fd_pr__res_high_po w=1 l=116
xr_divider3 tap2 tap3 vss sky130_fd_pr__res_high_po w=1 l=116
xr_divider4 tap3 feedback vss sky130_fd_pr__res_high_po w=1 l=116
xr_divider5 feedback low1 vss sky130_fd_pr__res_high_po w=1 l=116
xr_divider6 low1 low2 vss sky130_fd_pr__res_high_po w=1 l=116
xr_divider7 low2 low3 vss sky130_fd_pr__res_high_po w=1 l=116
xr_divider8 low3 low4 vss sky130_fd_pr__res_high_po w=1 l=116
xr_divider9 low4 low5 vss sky130_fd_pr__res_high_po w=1 l=116
xr_divider10 low5 low6 vss sky130_fd_pr__res_high_po w=1 l=116
xr_divider11 low6 low7 vss sky130_fd_pr__res_high_po w=1 l=116
xr_divider12 low7 low8 vss sky130_fd_pr__res_high_po w=1 l=116
xr_divider13 low8 vss vss sky130_fd_pr__res_high_po w=1 l=116
xc_divider sense feedback sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* xc_divider cancels the lag of the divider against the input gates

* wire loads
c1 gate vss 20f
c2 feedback vss 5f
c3 tail vss 5f
c4 vrail vss 50f
c5 rearm_b vss 2f
.ends
