* Sentil reset on a 1 V/ms fall right after the core has collapsed

.include $ROOT/benches/part.spice

* Power up and release, measure the static falling threshold on a slow sweep, climb back and
* release again, then start the 1 V/ms fall and empty the core just before it crosses.
vsupply supply 0 pwl(0 0 10u 1.8 400u 1.8 500u 1.72 6.9m 1.40 7.0m 1.8 7.6m 1.8 8.0m 1.4 8.1m 1.4)
rsupply supply vdd 10

* The switches empty the core for 5 us, as an upset or a glitch too short for the supply-low
* sense would. They are part of the testbench only, open with 100 Tohm. The first run leaves
* them open and the second closes them 10 us before the part's own crossing.
.param collapse_start=10m
vcollapse collapse 0 pwl(0 0 {collapse_start} 0 {collapse_start+1n} 1 {collapse_start+5u} 1
+ {collapse_start+5u+1n} 0)
.model force sw vt=0.5 vh=0.1 ron=1k roff=1e14
spbias xdut.pbias vdd collapse 0 force
snbias xdut.nbias 0 collapse 0 force
sr1p xdut.r1p 0 collapse 0 force
sr1n xdut.r1n 0 collapse 0 force
svref xdut.vref 0 collapse 0 force

.control
* static falling threshold, which places the collapse
tran 5u 6.9m uic
let assert_margin = v(rst_n) - 0.3*v(vdd)
meas tran static_time when assert_margin=0 fall=1 from=0.5m to=6.9m
meas tran vth_fall_v find v(vdd) at=static_time
let start = 7.6m + (1.8 - vth_fall_v)/1e3 - 10u
set vth_fall = $&vth_fall_v
set collapse = $&start
alterparam collapse_start = $&start
reset

tran 5u 8.1m uic
let assert_margin = v(rst_n) - 0.3*v(vdd)
let release_margin = v(rst_n) - 0.7*v(vdd)

* released before the collapse, asserted at the end
let before = 7.6m + (1.8 - $vth_fall)/1e3 - 11u
meas tran before_level find release_margin at=$&before
meas tran end_level find assert_margin at=8.1m

* from the crossing to the last assertion, zero when rst_n was already asserted there
let crossing_margin = v(vdd) - $vth_fall
meas tran crossing_time when crossing_margin=0 fall=1 from=7.6m
meas tran assert_time when assert_margin=0 fall=last from=$&before
let delay_us = (assert_time - crossing_time)*1e6
if delay_us lt 0
  let delay_us = 0
end

* from the collapse to the first assertion, the time the driver takes to report a dead core
meas tran report_time when assert_margin=0 fall=1 from=$collapse
let report_us = (report_time - $collapse)*1e6

let valid = (before_level gt 0) and (end_level lt 0)
if valid
  print delay_us report_us
else
  echo "collapse: rst_n not released before the collapse or not asserted at the end, no figure"
end
let vth_fall_v = $vth_fall
print vth_fall_v
.endc

.end
