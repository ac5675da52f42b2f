.subckt injector inj_p inj_n inp inn vrail vss

* drivers
xm_first_p_n drive_p_b inj_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_first_p_p drive_p_b inj_p vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_second_p_n drive_p drive_p_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_second_p_p drive_p drive_p_b vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_first_n_n drive_n_b inj_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_first_n_p drive_n_b inj_n vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_second_n_n drive_n drive_n_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_second_n_p drive_n drive_n_b vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* injection caps
xc_inject_p drive_p inp sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xc_inject_n drive_n inn sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9

* wire loads
c_wire_p drive_p vss 1f
c_wire_n drive_n vss 1f
.ends
