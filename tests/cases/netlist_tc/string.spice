* two units and a comment naming sky130_fd_pr__res_xhigh_po

.subckt string top bottom vss
xr_1 top middle vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr_2 middle bottom vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
.ends string
