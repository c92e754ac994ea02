* Amplifier model: lna_core_va with the ESD cell, input route and three off-core coils of lna.spice
.subckt lna_va rfin rfout vdd iref gnd en gain
xcore rfcore emit coll vtank rfout vdd iref gnd en gain lna_core_va
xpad pad rfcore vdd gnd lna_pad
xcoils rfin pad emit coll vtank gnd lna_coils
.ends lna_va
