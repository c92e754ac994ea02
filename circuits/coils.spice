* The three coils off the core
.subckt lna_coils rfin rfcore emit coll vtank gnd
xlg rfin rfcore coil_q8 l=1.2n              ; cancels the input reactance with rf_esd at the pad
xle emit gnd coil_q8 l=0.3n                 ; sets the input real part
xld vtank coll coil_q8 l=2n                 ; tank, 520 ohm loss at 5.2 GHz
.ends lna_coils
