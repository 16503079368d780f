* Sentil reference error amplifier

.subckt sentil_ea vdd vss inp inn out

* grounded input pair, replicas of one M2 unit so each branch carries about I2/2
xma1 d1 inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2 out inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load, same unit as the core mirror so d1 sits near pbias
xma3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma4 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sentil_ea
