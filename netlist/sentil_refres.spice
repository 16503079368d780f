* Sentil reference resistors

.subckt sentil_refres r1p r1n vref vss

* R1, 21 units of 0.52 Mohm (10.8 Mohm): V_R1 of this pair is near 165 mV, so I1 sits near 15 nA.
* R1 stays well above 8.6 Mohm, where the silicon TC of the resistor would move the threshold
* through (n2-n1) by more than its 7 mV budget.
xr1_0 r1p r1m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_1 r1m1 r1m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_2 r1m2 r1m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_3 r1m3 r1m4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_4 r1m4 r1m5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_5 r1m5 r1m6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_6 r1m6 r1m7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_7 r1m7 r1m8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_8 r1m8 r1m9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_9 r1m9 r1m10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_10 r1m10 r1m11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_11 r1m11 r1m12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_12 r1m12 r1m13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_13 r1m13 r1m14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_14 r1m14 r1m15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_15 r1m15 r1m16 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_16 r1m16 r1m17 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_17 r1m17 r1m18 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_18 r1m18 r1m19 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_19 r1m19 r1m20 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr1_20 r1m20 r1n vss sky130_fd_pr__res_xhigh_po w=0.35 l=70

* R0, the same unit so R0/R1 tracks; 19 units give VREF = 2*V_R1*R0/R1 near 0.30 V
xr0_0 vref r0m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_1 r0m1 r0m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_2 r0m2 r0m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_3 r0m3 r0m4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_4 r0m4 r0m5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_5 r0m5 r0m6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_6 r0m6 r0m7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_7 r0m7 r0m8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_8 r0m8 r0m9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_9 r0m9 r0m10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_10 r0m10 r0m11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_11 r0m11 r0m12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_12 r0m12 r0m13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_13 r0m13 r0m14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_14 r0m14 r0m15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_15 r0m15 r0m16 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_16 r0m16 r0m17 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_17 r0m17 r0m18 vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr0_18 r0m18 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=70

.ends sentil_refres
