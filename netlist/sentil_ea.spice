* Sentil reference error amplifier

.subckt sentil_ea vdd vss inp inn out

* grounded input pair, replicas of one M2 unit so each branch carries about I2/2
* Each device is two parallel units of half width, drawn ABBA about the rows' centre, so that a
* gradient along the rows gives no offset.
xma1a d1 inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma1b d1 inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma2a out inn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma2b out inn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror load, half units of the core mirror so d1 sits near pbias
xma3a d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma3b d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4a out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4b out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sentil_ea
