* ovafront-lna S-parameters, 0.1 to 15 GHz
.include circuits/coils.spice
.include circuits/lna.spice

* FIXTURE
vemf emf 0 dc {vdd}
rsup emf sx 1
lsup sx vdd 1n
iref vdd irefn dc 250u
rref vdd irefn 200k
cref vdd irefn 0.2p
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

* LOGIC PINS, HIGH GAIN
vlogic logic 0 dc 1.2
ren logic en 1k
rgain logic gain 1k

xdut rfcore emit coll vtank rfout vdd irefn 0 en gain lna_core
xcoils rfin pad emit coll vtank 0 lna_coils
xpad pad rfcore vdd 0 lna_pad

.control
set num_threads=1
sp lin 1490 0.1e9 15e9
wrs2p sp.s2p
.endc
.end
