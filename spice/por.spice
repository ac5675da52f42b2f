.subckt por vrail vrect vref vss test_en rail_ok rail_up rearm

* bias from vref
xm_bias_load pbias pbias vrail vrail sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_bias_sink pbias vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_bias_copy nload pbias vrail vrail sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_bias_diode nload nload vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nload sits at vref's level while the rail is up and falls with a low rail, so the comparators'
* second stages, loaded from it, default to below the threshold

* rail divider, 1.25 V rising and 1.14 V falling once released at tap, 1.35 V at upper_tap before release
xr_rail_hyst vrail upper vss sky130_fd_pr__res_high_po w=1 l=320
xr_rail_top upper tap vss sky130_fd_pr__res_high_po w=1 l=694
xr_rail_middle tap upper_tap vss sky130_fd_pr__res_high_po w=1 l=208
xr_rail_bottom upper_tap vss vss sky130_fd_pr__res_high_po w=1 l=2400
xc_rail_tap vrail tap sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc_rail_upper vrail upper_tap sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* the capacitors hold both taps on their ratios while the rail moves

* hysteresis, shorts xr_rail_hyst once released
xm_rail_hyst upper held vrail vrail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparators: a mirror-loaded pair of high gain and a small second stage, so the output switches
* within a few millivolts of the pair's balance, not at a gate threshold far from it
* the long mirrors keep the threshold's mismatch to about 5 mV of the rail or reservoir
* rail comparator, compare high below the threshold, with a faster tail until release
xm_rail_input rail_mirror tap rail_common vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm_rail_reference rail_amplified vref rail_common vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm_rail_mirror rail_mirror rail_mirror vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_rail_output rail_amplified rail_mirror vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_rail_tail rail_common vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rail_fast rail_common vref rail_fast vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rail_fast_enable rail_fast held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rail_stage compare rail_amplified vrail vrail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rail_stage_load compare nload vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rail_fast_load compare nload rail_fast_load vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rail_fast_load_enable rail_fast_load held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* upper comparator, over high above the threshold, biased only until release
xm_upper_input upper_mirror vref upper_common vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm_upper_reference upper_amplified upper_tap upper_common vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm_upper_mirror upper_mirror upper_mirror vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_upper_output upper_amplified upper_mirror vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_upper_tail upper_common vref upper_enabled vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_upper_enable upper_enabled held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_upper_stage over upper_amplified vrail vrail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_upper_stage_load over nload upper_load_enabled vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_upper_load_enable upper_load_enabled held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_upper_clear over rail_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* logic levels
xm_tripped_p tripped compare vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tripped_n tripped compare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tripped_b_p tripped_b tripped vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_tripped_b_n tripped_b tripped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_test_p test_b test_en vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_test_n test_b test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release delay
xm_delay_switch charge tripped_b vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_delay_source delay pbias charge vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_delay_reset delay tripped_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_delay delay vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* a sagging reservoir resets the delay, except in test mode
xm_loss_sag delay sag loss_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_loss_test loss_stack test_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* an overshoot resets the delay until release, except in test mode
xm_withhold_a delay over withhold_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_withhold_b withhold_1 held withhold_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_withhold_c withhold_2 test_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
xm_held_p held delay vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_held_n held delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ok_p rail_ok held vrail vrail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ok_n rail_ok held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_up_p rail_up held vrail vrail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_up_n rail_up held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reservoir divider, 1.41 V falling and 1.435 V rising, about 0.8 uA
xr_sag_top vrect sag_tap vss sky130_fd_pr__res_high_po w=0.35 l=682
xr_sag_bottom sag_tap sag_low vss sky130_fd_pr__res_high_po w=0.35 l=1164
xr_sag_hyst sag_low vss vss sky130_fd_pr__res_high_po w=0.35 l=47
xm_sag_hyst sag_low sag_raw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_sag_top vrect sag_tap sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc_sag_bottom sag_tap vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* reservoir comparator, from vrect, sag_raw high below the threshold
xm_sag_input sag_mirror sag_tap sag_common vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm_sag_reference sag_amplified vref sag_common vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm_sag_mirror sag_mirror sag_mirror vrect vrect sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sag_output sag_amplified sag_mirror vrect vrect sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sag_tail sag_common vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sag_stage sag_raw sag_amplified vrect vrect sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sag_stage_load sag_raw vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sag_b_p sag_b sag_raw vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sag_b_n sag_b sag_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sag_p sag sag_b vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sag_n sag sag_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* armed at release and while rearm is high, then held on xc_armed for some hundreds of ns
* a dynamic node, so it starts cleared however slowly the reservoir rises
xm_refresh_p1 refresh_p rail_up vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_refresh_p2 refresh_b rearm refresh_p vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_refresh_n1 refresh_b rail_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_refresh_n2 refresh_b rearm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_armed_charge armed refresh_b vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_armed_leak armed vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_armed armed vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* rearm while armed and the reservoir sags
xm_rearm_n_armed rearm_b armed rearm_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_rearm_n_sag rearm_stack sag vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_rearm_p_armed rearm_b armed vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rearm_p_sag rearm_b sag vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_rearm_out_p rearm rearm_b vrect vrect sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_rearm_out_n rearm rearm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
c1 compare vss 3f
c2 tap vss 3f
c3 tripped vss 3f
c4 rail_ok vss 5f
c5 rail_up vss 5f
c6 over vss 3f
c7 upper_tap vss 3f
c8 sag_tap vss 3f
c9 sag_raw vss 2f
c10 refresh_b vss 2f
c11 rearm vss 5f
.ends
