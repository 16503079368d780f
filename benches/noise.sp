* Sentil supply-referred threshold noise at 1.62 V

.include $ROOT/benches/part.spice

* The supply sits at 1.62 V whatever the corner, so {vdd} is not used here.
vsupply supply 0 dc 1.62 ac 1
rsupply supply vdd 10

.control
op
let vref_v = v(xdut.vref)
print vref_v

* Noise at the comparator input, referred to the supply by the divider gain. The comparator's
* own noise is left out, because its operating point at this supply is not at the trip point.
noise v(xdut.vtap, xdut.vref) vsupply dec 20 1 10k
setplot noise2
let vth_noise_mv = inoise_total*1e3

* a core found in its zero-current state gives no figure
let vref_ok = abs(op1.vref_v - 0.30) lt 0.03
if vref_ok
  print vth_noise_mv
else
  echo "noise: VREF at the operating point is outside 10% of 0.30 V, no figure"
end
.endc

.end
