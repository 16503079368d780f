* two cells for the noise copy: a string of sky130_fd_pr__res_xhigh_po units and a comparator

.subckt string top bottom vss gate
xr_1 top middle vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr_2 middle tap vss sky130_fd_pr__res_xhigh_po
+ w=0.35 l=31.5
xm_switch tap gate bottom vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_middle middle vss 5f
.ends string

.subckt sentil_comparator vdd vss inp inn pbias hold out
xm_hold_n drain_n stage2 hyst vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_hold_p drain_p out hyst vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_stage2 stage2 drain_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sentil_comparator
