* Sentil reference start-up from a cold supply

.include $ROOT/netlist/sentil_refres.spice
.include $ROOT/netlist/sentil_divider.spice
.include $ROOT/netlist/sentil_comparator.spice
.include $ROOT/netlist/sentil_driver.spice

* The blocks are wired as in the top level, with an ammeter in the R1 branch.
xcore vdd vss r1p r1n vref pbias pbias nbias startbias absent sentil_core
xrefres r1p_resistor r1n vref vss sentil_refres
vr1 r1p r1p_resistor 0
xdivider vdd vss vss vss vss vss vdd vtap vlow startbias sentil_divider
xcomparator vdd vss vtap vref pbias hold cmp sentil_comparator
xdriver vdd vss cmp vlow pbias nbias startbias r1n rst_n hold sentil_driver
cw_r1p r1p vss {wire_load}
cw_r1n r1n vss {wire_load}
cw_vref vref vss {wire_load}
cw_pbias pbias vss {wire_load}
cw_nbias nbias vss {wire_load}
cw_vtap vtap vss {wire_load}
cw_vlow vlow vss {wire_load}
cw_cmp cmp vss {wire_load}
cw_hold hold vss {wire_load}
cw_startbias startbias vss {wire_load}
cw_absent absent vss {wire_load}
creset rst_n vss 200f

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 10
vground vss 0 0

* ramp time, read back by the control section
vramp ramp_time 0 {tramp}
rramp ramp_time 0 1meg

.control
* a short run to read the ramp time, then the cold start
tran 1n 2n uic
let ramp_seconds = v(ramp_time)[0]
let stop = ramp_seconds + 2m
let step = stop/2000

* The settling window holds at least four print steps, or a slow ramp leaves one point in it.
let window = 10u
if 4*step gt window
  let window = 4*step
end
let window_start = stop - window
set ramp = $&ramp_seconds
set stop = $&stop
set window_start = $&window_start
tran $&step $&stop uic

* settled values, 2 ms after the supply is final
meas tran vref_settled_v avg v(vref) from=$window_start to=$stop
meas tran i1_settled avg i(vr1) from=$window_start to=$stop
let i1_na = i1_settled*1e9

let band = abs(v(vref) - vref_settled_v) - 0.01*vref_settled_v
meas tran settle_time when band=0 fall=last
let settle_us = (settle_time - $ramp)*1e6
if settle_us lt 0
  let settle_us = 0
end

let vref_ok = abs(vref_settled_v - 0.30) lt 0.03
let i1_ok = abs(i1_na - 15) lt 4.5
if vref_ok and i1_ok
  print settle_us
else
  echo "startup: settled VREF or I1 outside its design window, no figure"
end
print i1_na
.endc

.end
