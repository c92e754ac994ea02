* Drawn core of the amplifier
.subckt lna_core rfin emit coll vtank rfout vdd iref gnd
xcascode rfin base emit cbase coll gnd cascode
xmirror iref base gnd mirror_bias
xcbias vtank cbase gnd cascode_bias
xload coll vtank rfout gnd lc_load
xfilter vdd vtank gnd supply_filter
.ends lna_core
