* Sentil brown-out and power-on-reset monitor, top level

.subckt sentil vdd vss trim0 trim1 trim2 trim3 trim4 rst_n

xcore vdd vss r1p r1n vref pbias pbias nbias startbias absent sentil_core
xrefres r1p r1n vref vss sentil_refres
xdivider vdd vss trim0 trim1 trim2 trim3 trim4 vtap vlow startbias sentil_divider
xcomparator vdd vss vtap vref pbias hold cmp sentil_comparator
xdriver vdd vss cmp vlow pbias nbias startbias r1n rst_n hold sentil_driver

.ends sentil
