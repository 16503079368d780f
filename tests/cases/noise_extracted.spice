* the noise cases' two cells as Magic extracts them: fixed-width resistor cells, a shorted dummy,
* renumbered devices and a steering switch with its diffusions the other way round

.subckt string top bottom vss gate
X0 top net_16_825_76_27 vss sky130_fd_pr__res_xhigh_po_0p35 l=70
X1 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=70
X2 net_16_825_76_27 tap vss sky130_fd_pr__res_xhigh_po_0p35 l=31.5
X3 tap gate bottom vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
Cw0 net_16_825_76_27 vss 5e-15
.ends string

.subckt sentil_comparator vdd vss inp inn pbias hold out
X0 hyst pbias hyst_5 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=10
X1 drain_p out hyst vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X2 out stage2 pullup vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X3 hyst stage2 drain_n vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X4 stage2 drain_n stage2_foot vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
Cw0 drain_n stage2 1.61601e-15
.ends sentil_comparator
