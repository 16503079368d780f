* Sentil in its application: trim pins, rst_n load

.include $ROOT/netlist/sentil.spice
.include $ROOT/netlist/sentil_wire_load.spice

* Every block's schematic, for a configuration that lists only some of them. signoff drops the
* copies of the blocks it supplies, drawn or not.
.include $ROOT/netlist/sentil_core.spice
.include $ROOT/netlist/sentil_refres.spice
.include $ROOT/netlist/sentil_divider.spice
.include $ROOT/netlist/sentil_comparator.spice
.include $ROOT/netlist/sentil_driver.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* trim pins at code 16, each through its fuse resistance
rtrim0 trim0 vss 1k
rtrim1 trim1 vss 1k
rtrim2 trim2 vss 1k
rtrim3 trim3 vss 1k
rtrim4 trim4 vdd 1k

xdut vdd vss trim0 trim1 trim2 trim3 trim4 rst_n sentil

* rst_n load, one core buffer on a copy of the supply so its current is not counted
creset rst_n vss 200f
ebuffer buffer_vdd vss vdd vss 1
xbuffer rst_n vss vss buffer_vdd buffer_vdd buffer_out sky130_fd_sc_hd__buf_2
cbuffer buffer_out vss 2f
vground vss 0 0
