* Sentil reference loop gain, broken at the error amplifier output

* The blocks are wired as in the top level, except that eaout and pbias meet through the probe.
xcore vdd vss r1p r1n vref eaout pbias nbias startbias absent sentil_core
xrefres r1p r1n vref vss sentil_refres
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

vsupply vdd 0 {vdd}
vground vss 0 0

* Middlebrook probe: voltage injection in series, current injection at the break
vprobe pbias eaout dc 0 ac 1
iprobe 0 pbias dc 0 ac 0

.control
op
print v(vref) v(pbias) v(nbias)

ac dec 20 1 100meg
let voltage_ratio = -v(eaout)/v(pbias)

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 100meg
let current_ratio = i(vprobe)/(1 - i(vprobe))

let tv = ac1.voltage_ratio
let loop_gain = (tv*current_ratio - 1)/(tv + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac dc_gain_db find loop_db at=1
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_phase at=ugf_hz
let pm_deg = 180 + phase_deg

* a core found in its zero-current state gives no figure
let vref_ok = abs(op1.v(vref) - 0.30) lt 0.03
if vref_ok
  print pm_deg
else
  echo "loop: VREF at the operating point is outside 10% of 0.30 V, no figure"
end
.endc

.end
