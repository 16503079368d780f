* Sentil reference start-up from a cold supply, on the part as placed

.include $ROOT/benches/part.spice

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 10

* ramp time, read back by the control section
vramp ramp_time 0 {tramp}
rramp ramp_time 0 1meg

.control
* a short run to read the ramp time, then the cold start
tran 1n 2n uic
let ramp_seconds = v(ramp_time)[0]
let stop = ramp_seconds + 2m
let step = stop/2000
let window = 10u
if 4*step gt window
  let window = 4*step
end
let window_start = stop - window
set ramp = $&ramp_seconds
set stop = $&stop
set window_start = $&window_start
tran $&step $&stop uic

* settling of VREF against its own value 2 ms after the supply is final
meas tran vref_settled_v avg v(xdut.vref) from=$window_start to=$stop
let band = abs(v(xdut.vref) - vref_settled_v) - 0.01*vref_settled_v
meas tran settle_time when band=0 fall=last
let settle_us = (settle_time - $ramp)*1e6
if settle_us lt 0
  let settle_us = 0
end

* No ammeter fits in the drawn part, so a wrong stable state is caught by VREF's design window
* alone, as in dead_start.
let vref_ok = abs(vref_settled_v - 0.30) lt 0.03
if vref_ok
  print settle_us
else
  echo "cold_start: settled VREF outside 10% of 0.30 V, no figure"
end
print vref_settled_v
.endc

.end
