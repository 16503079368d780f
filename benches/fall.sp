* Sentil falling threshold and reset delay at 1 V/ms

.include $ROOT/benches/part.spice

* Power up and release, then a 0.05 V/ms sweep for the static falling threshold, back up and
* released again, then the 1 V/ms fall from 1.8 V to 1.4 V. The sweep stays above the supply-low
* trip, so the second release needs no start-up delay.
vsupply supply 0 pwl(0 0 10u 1.8 400u 1.8 500u 1.72 6.9m 1.40 7.0m 1.8 7.4m 1.8 7.8m 1.4 7.9m 1.4)
rsupply supply vdd 10

.control
tran 5u 7.9m uic

let assert_margin = v(rst_n) - 0.3*v(vdd)
meas tran static_time when assert_margin=0 fall=1 from=0.5m to=6.9m
meas tran vth_fall_v find v(vdd) at=static_time

let crossing_margin = v(vdd) - vth_fall_v
meas tran crossing_time when crossing_margin=0 fall=1 from=7.4m
meas tran assert_time when assert_margin=0 fall=1 from=7.4m
let delay_us = (assert_time - crossing_time)*1e6
print delay_us
.endc

.end
