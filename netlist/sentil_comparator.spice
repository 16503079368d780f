* sentil_comparator: subthreshold comparator with hysteresis

.subckt sentil_comparator vdd vss inp inn pbias hold out

* tail, four pbias units
xm_tail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_tail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_tail3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_tail4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, large for low offset drift
* Bulk goes to vdd. The body effect lifts the tail, which keeps the pair saturated above the mirror at ff, 70 C.
* Each side is two units of half width, drawn ABBA about the row's centre.
xm_inp_a drain_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm_inn_a drain_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm_inn_b drain_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm_inp_b drain_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* mirror load, long for gain
xm_mirror_in_a drain_p drain_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_mirror_out_a drain_n drain_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_mirror_out_b drain_n drain_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_mirror_in_b drain_p drain_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hysteresis current, six units in series
* The stack carries about a twentieth of the tail (1.5 nA), which sets about 9 mV of hysteresis at the input.
xm_hyst1 hyst_1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_hyst2 hyst_2 pbias hyst_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_hyst3 hyst_3 pbias hyst_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_hyst4 hyst_4 pbias hyst_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_hyst5 hyst_5 pbias hyst_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_hyst6 hyst pbias hyst_5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hysteresis steering, into the side that holds the present state
* Minimum-width switches, since they carry only the stack current.
xm_hold_n drain_n stage2 hyst vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_hold_p drain_p out hyst vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up hold, asserted by the driver until its delay has run out
* The second stage is cut from ground, so the output sits low and the hysteresis current keeps
* the first stage in its low state. A supply parked inside the hysteresis band after power-up is
* then judged against the rising threshold. We cut the second stage rather than pull drain_n
* down, because a full swing on drain_n kicks VREF by over 1% through the input pair.
xm_enable_p enable hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_enable_n enable hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_enable stage2_foot enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage
* A small nfet switches near the top of the drain_n swing and loads drain_n lightly, which keeps the falling delay short.
xm_source stage2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_stage2 stage2 drain_n stage2_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter, current-starved pull-up
* L=1 keeps the leakage of the inverter low at ff, 70 C.
* The pull-up runs from a pbias unit, so with no bias the inverter cannot draw crowbar current.
xm_starve pullup pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_up out stage2 pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_down out stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends sentil_comparator
