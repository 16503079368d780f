* sentil_divider: trimmed supply divider and untrimmed vlow string

.subckt sentil_divider vdd vss trim0 trim1 trim2 trim3 trim4 vtap vlow startbias

* lower leg, 7 double units
* One unit is w=0.35 l=31.5 (232 kohm). A double unit is l=63, so R_bot is 14 units and vtap sits at 0.187 VDD at code 16.
xr_bottom_1 bottom_1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_bottom_2 bottom_2 bottom_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_bottom_3 bottom_3 bottom_2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_bottom_4 bottom_4 bottom_3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_bottom_5 bottom_5 bottom_4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_bottom_6 bottom_6 bottom_5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_bottom_7 vtap bottom_6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63

* trim segments, bit i is 2^i separate units
* Bit 0 sits next to vtap, so the switch sources stay low and keep their gate drive.
xr_bit0_1 bit0_top vtap vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit1_1 bit1_1 bit0_top vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit1_2 bit1_top bit1_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit2_1 bit2_1 bit1_top vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit2_2 bit2_2 bit2_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit2_3 bit2_3 bit2_2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit2_4 bit2_top bit2_3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit3_1 bit3_1 bit2_top vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit3_2 bit3_2 bit3_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit3_3 bit3_3 bit3_2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit3_4 bit3_4 bit3_3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit3_5 bit3_5 bit3_4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit3_6 bit3_6 bit3_5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit3_7 bit3_7 bit3_6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit3_8 bit3_top bit3_7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_1 bit4_1 bit3_top vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_2 bit4_2 bit4_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_3 bit4_3 bit4_2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_4 bit4_4 bit4_3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_5 bit4_5 bit4_4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_6 bit4_6 bit4_5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_7 bit4_7 bit4_6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_8 bit4_8 bit4_7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_9 bit4_9 bit4_8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_10 bit4_10 bit4_9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_11 bit4_11 bit4_10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_12 bit4_12 bit4_11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_13 bit4_13 bit4_12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_14 bit4_14 bit4_13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_15 bit4_15 bit4_14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
xr_bit4_16 bit4_top bit4_15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5

* fixed upper leg, 23 double units (46 units)
xr_upper_1 upper_1 bit4_top vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_2 upper_2 upper_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_3 upper_3 upper_2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_4 upper_4 upper_3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_5 upper_5 upper_4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_6 upper_6 upper_5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_7 upper_7 upper_6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_8 upper_8 upper_7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_9 upper_9 upper_8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_10 upper_10 upper_9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_11 upper_11 upper_10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_12 upper_12 upper_11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_13 upper_13 upper_12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_14 upper_14 upper_13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_15 upper_15 upper_14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_16 upper_16 upper_15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_17 upper_17 upper_16 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_18 upper_18 upper_17 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_19 upper_19 upper_18 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_20 upper_20 upper_19 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_21 upper_21 upper_20 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_22 upper_22 upper_21 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63
xr_upper_23 vdd upper_22 vss sky130_fd_pr__res_xhigh_po w=0.35 l=63

* trim switches, pin high shorts its segment
* W=4 keeps on-resistance under 2% of a unit at ss, 0 C, 1.58 V with 0.9 V of gate drive.
xm_bit0 bit0_top trim0 vtap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_bit1 bit1_top trim1 bit0_top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_bit2 bit2_top trim2 bit1_top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_bit3 bit3_top trim3 bit2_top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_bit4 bit4_top trim4 bit3_top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vlow string, a start-up bias diode over 20 units of w=0.35 l=500 (3.7 Mohm)
* The string carries about 20 nA at 1.8 V, set by the resistors and not by the core, so the
* diode's gate (startbias) gives the core's start-up and bias sense a current that is there
* while the core is dead. vlow/(VDD - VSG) is the count of units below vlow over 20 (12 now).
* The string current is now about 20 nA, against 50 nA before the diode and the longer units.
xmp_startbias_a startbias startbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_startbias_b startbias startbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_low_1 low_1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_2 low_2 low_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_3 low_3 low_2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_4 low_4 low_3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_5 low_5 low_4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_6 low_6 low_5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_7 low_7 low_6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_8 low_8 low_7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_9 low_9 low_8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_10 low_10 low_9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_11 low_11 low_10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_12 vlow low_11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_13 low_13 vlow vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_14 low_14 low_13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_15 low_15 low_14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_16 low_16 low_15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_17 low_17 low_16 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_18 low_18 low_17 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_19 low_19 low_18 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr_low_20 startbias low_19 vss sky130_fd_pr__res_xhigh_po w=0.35 l=500

.ends sentil_divider
