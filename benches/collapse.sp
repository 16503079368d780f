* Sentil reset on a 1 V/ms fall after the core has collapsed

.include $ROOT/benches/part.spice

* Power up and release, measure the static falling threshold on a slow sweep, climb back and
* release again, then empty the core and start the 1 V/ms fall right away.
vsupply supply 0 pwl(0 0 10u 1.8 400u 1.8 500u 1.72 6.9m 1.40 7.0m 1.8 7.6m 1.8 8.0m 1.4 8.1m 1.4)
rsupply supply vdd 10

* The switches empty the core for 5 us, as an upset or a glitch too short for the supply-low
* sense would. They are part of the testbench only, open with 100 Tohm.
vcollapse collapse 0 pwl(0 0 7.590m 0 7.591m 1 7.595m 1 7.596m 0)
.model force sw vt=0.5 vh=0.1 ron=1k roff=1e14
spbias xdut.pbias vdd collapse 0 force
snbias xdut.nbias 0 collapse 0 force
sr1p xdut.r1p 0 collapse 0 force
sr1n xdut.r1n 0 collapse 0 force
svref xdut.vref 0 collapse 0 force

.control
tran 5u 8.1m uic

let assert_margin = v(rst_n) - 0.3*v(vdd)
let release_margin = v(rst_n) - 0.7*v(vdd)
meas tran static_time when assert_margin=0 fall=1 from=0.5m to=6.9m
meas tran vth_fall_v find v(vdd) at=static_time

* released before the collapse, asserted at the end
meas tran before_level find release_margin at=7.58m
meas tran end_level find assert_margin at=8.1m

* from the crossing to the last assertion, zero when rst_n was already asserted there
let crossing_margin = v(vdd) - vth_fall_v
meas tran crossing_time when crossing_margin=0 fall=1 from=7.6m
meas tran assert_time when assert_margin=0 fall=last from=7.58m
let delay_us = (assert_time - crossing_time)*1e6
if delay_us lt 0
  let delay_us = 0
end

let valid = (before_level gt 0) and (end_level lt 0)
if valid
  print delay_us
else
  echo "collapse: rst_n not released before the collapse or not asserted at the end, no figure"
end
print vth_fall_v
.endc

.end
