* Sentil supply-low trip at the end codes

.include $ROOT/netlist/sentil.spice
.include $ROOT/netlist/sentil_wire_load.spice

* The trip is read on the driver's supply_low node during a slow fall, with all trim pins low
* (code 0) and then all high (code 31). The supply is the same at every corner.
.param code_level=0
vsupply vdd 0 pwl(0 0 10u 1.5 300u 1.5 3.3m 0.9)
etrim trim vss vdd vss {code_level}
xdut vdd vss trim trim trim trim trim rst_n sentil
creset rst_n vss 200f
vground vss 0 0

.control
set trips = ( )
foreach level 0 1
  alterparam code_level = $level
  reset
  tran 5u 3.3m uic
  let low_margin = v(xdut.xdriver.supply_low) - 0.5*v(vdd)
  meas tran trip_time when low_margin=0 rise=1 from=300u
  meas tran trip_level find v(vdd) at=trip_time
  set trips = ( $trips $&trip_level )
end
echo "trip_v = $trips[1]"
echo "trip_v = $trips[2]"
.endc

.end
