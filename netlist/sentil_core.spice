* Sentil Delta-Vth reference core

.include sentil_ea.spice
.include sentil_startup.spice

.subckt sentil_core vdd vss r1p r1n vref eaout pbias nbias startbias absent

* M3, I1 = 15 nA into R1 and M1, two mirror units of 7.5 nA
xm3a r1p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3b r1p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* M4, I2 = k*I1 with k = 1.5, three units
xm4a nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4c nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* M5, I5 = 2*I1 into R0, four units
xm5a vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5b vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5c vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5d vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* M1, lvt, seven units: M2's current density is 1.5*7/2 = 5.25 times M1's, which adds the
* PTAT term n*VT*ln(5.25) against the CTAT Delta-Vth. The diode pair alone is zero-TC near 4.8
* (gm/ID tables), but VREF of the closed loop is flattest at 5.25.
xm1a r1n r1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b r1n r1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1c r1n r1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1d r1n r1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1e r1n r1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1f r1n r1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1g r1n r1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* M2, nfet_01v8, two units
xm2a nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* error amplifier holds r1p at the M2 gate
* Its output leaves the core as eaout and meets pbias in the top level, so the loop bench can
* break both feedback paths at that one point.
xea vdd vss r1p nbias eaout sentil_ea

* compensation at the EA output, beside the gate load of the mirror units
xcc vdd pbias sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VREF filter, about 8 us with R0 and the comparator's input gate
* It halves the kick that reaches VREF through pbias when the comparator switches. The driver's
* delay only starts once the core carries current, and it still covers five of these.
xcvref vref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

xstart vdd vss nbias r1n startbias absent sentil_startup

.ends sentil_core
