* ovafront-lna supply rejection, in-band gain over supply-to-output gain
.include circuits/coils.spice
.include circuits/lna.spice

* FIXTURE
vemf emf 0 dc {vdd} ac 0
rsup emf sx 1
lsup sx vdd 1n
iref vdd irefn dc 250u
rref vdd irefn 200k
cref vdd irefn 0.2p

vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50

* LOGIC PINS, HIGH GAIN
vlogic logic 0 dc 1.2
ren logic en 1k
rgain logic gain 1k

xdut rfcore emit coll vtank rfout vdd irefn 0 en gain lna_core
xcoils rfin pad emit coll vtank 0 lna_coils
xpad pad rfcore vdd 0 lna_pad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(emf) v(rfout)

* IN BAND, FROM THE RF SOURCE
ac lin 21 5.1e9 5.3e9
let s21 = 2 * v(rfout) / v(src)
wrdata inband.txt s21

* SUPPLY EMF TO OUTPUT, RF SOURCE OFF
alter @vsrc[acmag] = 0
alter @vemf[acmag] = 1
ac dec 100 10e6 1e9
let supply_gain = v(rfout) / v(emf)
wrdata supply.txt supply_gain
.endc
.end
