* Drawn core of the amplifier
.subckt lna_core rfin emit coll vtank rfout vdd iref gnd en gain
xcascode rfin base emit cbase coll vtank hg lg en_v vdd gnd cascode
xmirror iref base en_b gnd mirror_bias
xcbias vtank cbase gnd cascode_bias
xload coll vtank rfout gnd lc_load
xfilter vdd vtank gnd supply_filter
xmode en gain en_b en_v hg lg vdd gnd mode_control
.ends lna_core
