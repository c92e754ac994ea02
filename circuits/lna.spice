* Amplifier with its three off-core coils
.subckt lna rfin rfout vdd iref gnd
xcore rfcore emit coll vtank rfout vdd iref gnd lna_core
xlg rfin rfcore coil_q8 l=1.4n              ; cancels the input reactance
xle emit gnd coil_q8 l=0.25n                ; sets the input real part
xld vtank coll coil_q8 l=2n                 ; tank, 520 ohm loss at 5.2 GHz
.ends lna
