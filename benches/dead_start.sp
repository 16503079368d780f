* Sentil reference start from its dead state at a steady supply

.include $ROOT/benches/part.spice

vsupply supply 0 {vdd}
rsupply supply vdd 10

* Dead core: no current in the mirror, the pair or the resistors. The operating point is solved
* with these nodes held, so every other node, absent among them, starts where that state puts it.
.ic v(xdut.pbias)={vdd} v(xdut.nbias)=0 v(xdut.r1p)=0 v(xdut.r1n)=0 v(xdut.vref)=0

.control
tran 2u 2m

meas tran vref_settled_v avg v(xdut.vref) from=1.99m to=2m
let band = abs(v(xdut.vref) - vref_settled_v) - 0.01*vref_settled_v
meas tran settle_time when band=0 fall=last
let settle_us = settle_time*1e6

* a core that stays dead, or settles elsewhere, gives no figure
let vref_ok = abs(vref_settled_v - 0.30) lt 0.03
if vref_ok
  print settle_us
else
  echo "dead_start: settled VREF outside 10% of 0.30 V, no figure"
end
print vref_settled_v
.endc

.end
