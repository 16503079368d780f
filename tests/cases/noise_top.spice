* top level for the noise copy cases

.subckt sentil vdd vss trim0 rst_n
xstring vdd vtap vss trim0 string
xcomparator vdd vss vtap vref pbias hold cmp sentil_comparator
cw_vtap vtap vss 20f
.ends sentil
