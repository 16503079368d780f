* no resistor here

.subckt buffer in out vdd vss
xm_n out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm_p out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends buffer
