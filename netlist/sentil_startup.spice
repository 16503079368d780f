* Sentil reference start-up

.subckt sentil_startup vdd vss nbias r1n startbias absent

* injector into the M2 gate, a 1:21 mirror of the kick current
* The injection lifts nbias so that the EA pulls pbias down against the compensation capacitor.
* A much stronger kick lets the core overshoot into its zero-current state when the kick ends.
xms8 nbias kick vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=20 ad=0.55 as=0.55 pd=4.38 ps=4.38
xms7 kick kick vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense current in M1, three M1 units, about 6.5 nA once the core runs
* We sense r1n and not nbias because the injector itself lifts nbias, and a sense on nbias ends
* the kick too early. Three units empty absent and its coupling capacitor within about 10 us.
xms1a absent r1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1b absent r1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1c absent r1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* absent pull-up, a 1:38 mirror of the vlow string current
* It holds absent high with 0.3 to 0.8 nA while the core is dead, whatever the leakage, and loses
* to the sense once I1 passes about a tenth of its design value.
xms3 absent startbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Couple absent to vdd so that a fast supply ramp starts a kick before the pull-up has charged it.
* A 4 x 4 um capacitor left the kick late, and the drawn core took 110 us to settle after a 10 us
* ramp at ss_cold. At 6 x 6 um it takes 23 to 45 us at every crossing.
xcu vdd absent sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* kick current follows absent, so the kick fades as the core current builds up
xms5 kick absent vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sentil_startup
