* Cells for the views tests

.subckt switch top gate bottom body
xm top gate bottom body sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends switch
