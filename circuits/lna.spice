* Amplifier with its ESD cell, input route and three off-core coils
.subckt lna rfin rfout vdd iref gnd en gain
xcore rfcore emit coll vtank rfout vdd iref gnd en gain lna_core
xpad pad rfcore vdd gnd lna_pad
xcoils rfin pad emit coll vtank gnd lna_coils
.ends lna

* PAD
* rf_esd sits at the pad, and its rfin joins the core's rfin by a TopMetal2 route of at most
* 100 um at 10 um wide: 10 squares of 0.011 ohm with vias at each end, and 3.2 aF/um2 of
* area plus the fringe of both edges.
.subckt lna_pad pad rfcore vdd gnd
xesd pad vdd gnd rf_esd
rroute pad rfcore 0.2
croute rfcore gnd 10f
.ends lna_pad
