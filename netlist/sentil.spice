* Sentil brown-out and power-on-reset monitor, top level

.subckt sentil vdd vss trim0 trim1 trim2 trim3 trim4 rst_n

xcore vdd vss r1p r1n vref pbias pbias nbias startbias absent sentil_core
xrefres r1p r1n vref vss sentil_refres
xdivider vdd vss trim0 trim1 trim2 trim3 trim4 vtap vlow startbias sentil_divider
xcomparator vdd vss vtap vref pbias hold cmp sentil_comparator
xdriver vdd vss cmp vlow pbias nbias startbias r1n rst_n hold sentil_driver

* wire load between blocks
cw_r1p r1p vss 20f
cw_r1n r1n vss 20f
cw_vref vref vss 20f
cw_pbias pbias vss 20f
cw_nbias nbias vss 20f
cw_vtap vtap vss 20f
cw_vlow vlow vss 20f
cw_cmp cmp vss 20f
cw_hold hold vss 20f
cw_startbias startbias vss 20f
cw_absent absent vss 20f

.ends sentil
