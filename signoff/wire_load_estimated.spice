* Wire load between blocks while the top level is a schematic
.param wire_load=20f
