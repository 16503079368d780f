* Macro netlist for the views tests, with gate and drain areas of known sum

.include views_cells.spice

.subckt sentil vdd vss trim0 trim1 trim2 trim3 trim4 rst_n
xdivider vdd vss trim0 trim1 trim2 trim3 trim4 tap divider
xdriver vdd vss tap rst_n driver
cw_tap tap vss 20f
.ends sentil

.subckt divider vdd vss sel0 sel1 sel2 sel3 sel4 tap
* trim0: one switch, 4 x 0.15
xm0 bit0 sel0 tap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* trim1: two switches, 2 x 0.5 and 3 x 0.15
xm1a bit1 sel1 bit0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b bit1 sel1 bit0 vss sky130_fd_pr__nfet_01v8
+ w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* trim2: two switch cells one level down, 1.5 x 0.3 each
xs2a bit2 sel2 bit1 vss switch
xs2b bit2 sel2 bit1 vss switch
* trim3: a gate, and a drain on the same net that adds no gate area
xm3a bit3 sel3 bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm3b sel3 vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=0.9 pd=10.58 ps=10.58
* trim4: a pfet gate and a resistor head
xm4 bit4 sel4 bit3 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.35 as=0.35 pd=2.98 ps=2.98
xr4 sel4 bit4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5
.ends divider

.subckt driver vdd vss in out
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* source on out
xmc vss in out vss sky130_fd_pr__nfet_01v8 w=0.69 l=0.15 ad=0.3 as=0.2 pd=2.2 ps=2
.ends driver
