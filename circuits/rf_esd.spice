* ESD diodes at the RF input pad
.subckt rf_esd rfin vdd gnd
xdvdd vdd rfin gnd diodevdd_2kv   ; rfin up to the vdd pin, never to vtank, so that a zap does not lift vtank through Rf onto the cascode
xdvss vdd rfin gnd diodevss_2kv   ; gnd up to rfin, with its n-type guard ring on vdd
.ends rf_esd
