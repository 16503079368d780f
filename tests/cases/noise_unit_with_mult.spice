* a res_xhigh_po unit with a multiplier, which the noise copy does not carry

.subckt string top bottom vss
xr_1 top bottom vss sky130_fd_pr__res_xhigh_po w=0.35 l=70 mult=2
.ends string
