* Amplifier model: lna_core_va with the three off-core coils of lna.spice
.subckt lna_va rfin rfout vdd iref gnd en gain
xcore rfcore emit coll vtank rfout vdd iref gnd en gain lna_core_va
xcoils rfin rfcore emit coll vtank gnd lna_coils
.ends lna_va
