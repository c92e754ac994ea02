* Estimated wire loads of lna_core, added inside its subcircuit for schematic runs only
cw_rfin rfin gnd 30f
cw_base base gnd 20f
cw_emit emit gnd 30f
cw_coll coll gnd 30f
cw_rfout rfout gnd 30f
cw_cbase cbase gnd 10f
