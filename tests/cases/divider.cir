* resistor divider for the session smoke test
.param ratio=0.5
vin in 0 pwl(0 0 1u 1)
rtop in out {1e3 * (1 - ratio)}
rbottom out 0 {1e3 * ratio}
.save v(in) v(out)
.end
