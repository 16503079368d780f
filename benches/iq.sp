* Sentil quiescent current after a cold power-up

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The blocks are wired as in the top level, each from its own ammeter on vdd, so the current
* budget comes out block by block.
xcore vdd_core vss r1p r1n vref pbias pbias nbias startbias absent sentil_core
xrefres r1p r1n vref vss sentil_refres
xdivider vdd_divider vss trim0 trim1 trim2 trim3 trim4 vtap vlow startbias sentil_divider
xcomparator vdd_comparator vss vtap vref pbias hold cmp sentil_comparator
xdriver vdd_driver vss cmp vlow pbias nbias startbias r1n rst_n hold sentil_driver
vcore vdd vdd_core 0
vdivider vdd vdd_divider 0
vcomparator vdd vdd_comparator 0
vdriver vdd vdd_driver 0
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

* trim pins at code 16, each through its fuse resistance
rtrim0 trim0 vss 1k
rtrim1 trim1 vss 1k
rtrim2 trim2 vss 1k
rtrim3 trim3 vss 1k
rtrim4 trim4 vdd 1k

* rst_n load, one core buffer on a copy of the supply so its current is not counted
creset rst_n vss 200f
ebuffer buffer_vdd vss vdd vss 1
xbuffer rst_n vss vss buffer_vdd buffer_vdd buffer_out sky130_fd_sc_hd__buf_2
cbuffer buffer_out vss 2f

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vground vss 0 0

.control
tran 1u 3m uic

* released and biased, or the figure is void
meas tran reset_level avg v(rst_n) from=2m to=3m
meas tran supply_level avg v(vdd) from=2m to=3m
meas tran vref_v avg v(vref) from=2m to=3m
meas tran supply_current avg i(vsupply) from=2m to=3m
meas tran core_current avg i(vcore) from=2m to=3m
meas tran divider_current avg i(vdivider) from=2m to=3m
meas tran comparator_current avg i(vcomparator) from=2m to=3m
meas tran driver_current avg i(vdriver) from=2m to=3m

let released = reset_level gt 0.7*supply_level
let biased = abs(vref_v - 0.30) lt 0.03
if released and biased
  let iq_na = -supply_current*1e9
  let core_na = core_current*1e9
  let divider_na = divider_current*1e9
  let comparator_na = comparator_current*1e9
  let driver_na = driver_current*1e9
  print iq_na core_na divider_na comparator_na driver_na
else
  echo "iq: rst_n not released or VREF outside 10% of 0.30 V, no figure"
  print vref_v reset_level
end
.endc

.end
