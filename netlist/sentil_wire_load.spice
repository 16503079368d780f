* Sentil wire load between blocks, on the top level placed as xdut

* The top level's schematic holds only its blocks, so that the macro's LVS takes it as it is.
* Each net between blocks gets wire_load here instead. The configuration sets it: 20 fF while the
* top level is simulated from its schematic, zero on the macro's extraction, which has its wires.
cw_r1p xdut.r1p 0 {wire_load}
cw_r1n xdut.r1n 0 {wire_load}
cw_vref xdut.vref 0 {wire_load}
cw_pbias xdut.pbias 0 {wire_load}
cw_nbias xdut.nbias 0 {wire_load}
cw_vtap xdut.vtap 0 {wire_load}
cw_vlow xdut.vlow 0 {wire_load}
cw_cmp xdut.cmp 0 {wire_load}
cw_hold xdut.hold 0 {wire_load}
cw_startbias xdut.startbias 0 {wire_load}
cw_absent xdut.absent 0 {wire_load}
