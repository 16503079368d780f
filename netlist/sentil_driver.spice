* Sentil reset driver

.subckt sentil_driver vdd vss cmp vlow pbias nbias startbias r1n rst_n hold

* supply-low sense, a fifth of a pbias unit against five long nfets on vlow
* supply_low is high while vlow is below about 0.5 V, which is near 1.25 V at the supply at tt.
* The trip falls by about 3 mV/K with the nfet threshold, so it is set in the middle of its
* 1.0 to 1.45 V window. With the core dead this node floats, but bias_absent then holds halt.
xmp_low supply_low pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_low_1 supply_low vlow sense_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmn_low_2 sense_1 vlow sense_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmn_low_3 sense_2 vlow sense_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmn_low_4 sense_3 vlow sense_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmn_low_5 sense_4 vlow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bias-present sense, its own small node between a startbias mirror and two M1 units
* bias_sense rises once the core carries no current, pulled up by 0.8 to 2.5 nA mirrored from the
* vlow string, which is there while the core is dead. A running core's two M1 units sink 4 to 6 nA,
* at least 2.5 times the pull-up at every corner, and hold it near vss. The mirror is w=1 rather
* than minimum width, because the narrow-width shift of a 0.42 um pfet moved its ratio from 1:6 to
* 1:23 across the corners and let it beat the sense at ff_hot.
xmp_bias bias_sense startbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_bias_a bias_sense r1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_bias_b bias_sense r1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* starved inverter, so bias_present falls once bias_sense passes about 0.2 V
* bias_sense carries about 15 fF against about 120 fF on the start-up's absent node, so a core that
* loses its current is reported within 6 us. The pull-up draws nothing while the core runs.
xmp_bias_present bias_present startbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_bias_present bias_present bias_sense vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense buffers
* The bias_absent inverter is short, so it loads bias_present lightly when a dead core pulls it
* down. It sees a slow edge only when the core comes back, once a start-up.
xmp_supply_ok supply_ok supply_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_supply_ok supply_ok supply_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_bias_absent bias_absent bias_present vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_bias_absent bias_absent bias_present vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_bias_ok bias_ok bias_absent vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_bias_ok bias_ok bias_absent vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* halt, high while either sense fails
* lvt pull-ups, so that halt and waiting already hold rst_n low from about 0.5 V on a cold
* ramp, while the normal-Vth pull-ups of the output are still off.
xmp_halt_a halt supply_ok vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_halt_b halt bias_ok vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_halt_a halt supply_ok halt_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_halt_b halt_m bias_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up delay, one pbias unit straight into the delay capacitor
* The capacitor is emptied whenever the supply falls far or fast, and the delay then reruns on
* the way back: xmn_clear empties it while halt is high, xmn_flush while collapse is high, and
* xmp_charge returns its charge into a supply removed to 0 V, whose fall carries pbias below ground
* through the compensation capacitor. A fast dip that stays within a pfet threshold of peak and
* ends before the supply-low sense trips leaves it charged, and the delay does not rerun; the
* comparator then holds rst_n on the way back if the dip outlasted the deglitch filter.
xmp_charge delay pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_clear delay halt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcdelay delay vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* supply collapse
* peak holds the supply's last high level on a well of its own. When the supply falls more than
* a pfet threshold below it, collapse rises to peak, xmn_flush empties the delay capacitor and
* xmn_out_d pulls rst_n low, with peak's gate drive, at supply levels where the senses can no
* longer switch. peak and collapse stay up for the 20 us or so that halt takes to rise at such a
* level, and longer.
xmp_peak peak peak vdd peak sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_peak vss peak vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_flush delay collapse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* lvt, because a normal-Vth pfet let collapse fall at sf, 0 C, 17 us into a stop at 0.6 V, before
* halt rose. Long, because with peak a few tens of millivolts under the supply an l = 1 lvt pfet
* leaks 2.8 nA at fs, 70 C, more than the pull-down of collapse, and this one 0.11 nA.
xmp_collapse collapse vdd peak peak sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* A tenth of an nbias unit pulls collapse down within a few microseconds of the supply's return. It
* is that small because it also draws on peak's 200 fF while the supply is low and the core runs.
xmn_collapse collapse nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* delay detector
* The pfet is short and wide so that waiting follows a returning supply from about 0.6 V at ss_cold,
* ahead of the output pfets. The nfet keeps the ratio of the earlier l = 4 pair, and with it the
* trip and the delay, at the cost of a few microamperes of crowbar current while delay ramps.
xmp_waiting waiting delay vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_waiting waiting delay vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator hold, a buffered copy of waiting
xmp_hold_n hold_n waiting vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_hold_n hold_n waiting vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_hold hold hold_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_hold hold hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* deglitch, a starved inverter into a small capacitor
* Both edges are starved, so a comparator kick shorter than about 2 us never reaches rst_n.
xmp_filter_source filter_up pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_filter cmp_slow cmp filter_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_filter cmp_slow cmp filter_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_filter_sink filter_down nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcfilter cmp_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* rst_n, low while halt, waiting or cmp_slow is high
xmp_out_a out_1 halt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_b out_2 waiting out_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_c rst_n cmp_slow out_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_out_a rst_n halt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_out_b rst_n waiting vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_out_c rst_n cmp_slow vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* rst_n low while collapse is high
* A supply falling in a microsecond leaves rst_n charged at ss_cold once the supply is too low for
* waiting to drive the other pull-downs, so this one takes its gate drive from peak.
xmn_out_d rst_n collapse vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* rst_n return to the supply
* A power loss leaves 0.4 to 0.5 V on rst_n, which at ss_cold is over 30% of VDD when the supply
* comes back to 0.7 V. This pbias-gated pfet returns that charge into the falling supply, as
* xmp_charge does for the delay capacitor. It carries no current while rst_n is released, and a
* few nanoamperes into the pull-downs while it is asserted with the core running.
xmp_keep rst_n pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sentil_driver
