* Amplifier with its three off-core coils
.subckt lna rfin rfout vdd iref gnd en gain
xcore rfcore emit coll vtank rfout vdd iref gnd en gain lna_core
xcoils rfin rfcore emit coll vtank gnd lna_coils
.ends lna
