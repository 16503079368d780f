* Sentil reference start-up

.subckt sentil_startup vdd vss nbias r1n

* injector into the M2 gate, a 1:32 mirror of the kick current
* The injection, near 100 to 300 nA, lifts nbias so that the EA pulls pbias down against the
* mirror gates within about 50 us at ss, 0 C. A stronger kick lets the core overshoot into its
* zero-current state when the kick ends.
xms8 nbias kick vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=20 ad=0.37 as=0.37 pd=3.1 ps=3.1
xms7 kick kick vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sense current in M1, one M1 unit, about 2.4 nA once the core runs. We sense r1n and not
* nbias because the injector itself lifts nbias, and a sense on nbias ends the kick too early.
xms1 absent r1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Couple absent to vdd so that every supply ramp starts a kick, also after a brown-out.
* Leakage of xms3 keeps absent from floating low when the supply is steady.
xcu vdd absent sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xms3 absent vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* kick current follows absent, so the kick fades as the core current builds up
xms5 kick absent vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire load
cw_absent absent vss 5f
cw_kick kick vss 5f

.ends sentil_startup
