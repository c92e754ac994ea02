* ovafront-lna bias against the reference current and the temperature
.include circuits/coils.spice
.include circuits/lna.spice

* FIXTURE
vemf emf 0 dc {vdd}
rsup emf sx 1
lsup sx vdd 1n
vpin vdd vddcore dc 0                       ; core current meter
iref vdd irefn dc 250u
rref vdd irefn 200k
cref vdd irefn 0.2p
rsrc rfin 0 50
rload rfout 0 50

* LOGIC PINS, HIGH GAIN
vlogic logic 0 dc 1.2
ren logic en 1k
rgain logic gain 1k

xdut rfcore emit coll vtank rfout vddcore irefn 0 en gain lna_core
xcoils rfin pad emit coll vtank 0 lna_coils
xpad pad rfcore vddcore 0 lna_pad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(emit) v(coll) v(xdut.xcascode.mid) vpin#branch

* REFERENCE CURRENT
dc iref 0 1m 5u
let core = i(vpin)
let q1_vce = v(xdut.xcascode.mid) - v(emit)
let q2_vce = v(coll) - v(xdut.xcascode.mid)
wrdata reference.txt core q1_vce q2_vce

* TEMPERATURE
dc temp -40 150 5
let core = i(vpin)
let q1_vce = v(xdut.xcascode.mid) - v(emit)
let q2_vce = v(coll) - v(xdut.xcascode.mid)
wrdata temperature.txt core q1_vce q2_vce
.endc
.end
