* Sentil quiescent current after a cold power-up

.include $ROOT/benches/part.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

.control
tran 1u 3m uic

* released and biased, or the figure is void
meas tran reset_level avg v(rst_n) from=2m to=3m
meas tran supply_level avg v(vdd) from=2m to=3m
meas tran vref_v avg v(xdut.vref) from=2m to=3m
meas tran supply_current avg i(vsupply) from=2m to=3m

let released = reset_level gt 0.7*supply_level
let biased = abs(vref_v - 0.30) lt 0.03
if released and biased
  let iq_na = -supply_current*1e9
  print iq_na
else
  echo "iq: rst_n not released or VREF outside 10% of 0.30 V, no figure"
  print vref_v reset_level
end
.endc

.end
