* No estimated wire load: the extraction of the drawn macro carries its own wiring
.param wire_load=0
