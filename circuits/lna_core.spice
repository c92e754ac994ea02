* Drawn core of the amplifier, with estimated wire loads
.subckt lna_core rfin emit coll vtank rfout vdd iref gnd
xcascode rfin base emit cbase coll gnd cascode
xmirror iref base gnd mirror_bias
xcbias vtank cbase gnd cascode_bias
xload coll rfout gnd lc_load
xfilter vdd vtank gnd supply_filter

* WIRE LOADS
* Estimated until the core is drawn and extracted
cw_rfin rfin gnd 30f
cw_base base gnd 20f
cw_emit emit gnd 30f
cw_coll coll gnd 30f
cw_rfout rfout gnd 30f
cw_cbase cbase gnd 10f
.ends lna_core
