* ovafront-lna single tone, -30 dBm at 5.2 GHz
.include circuits/coils.spice
.include circuits/lna.spice

* FIXTURE
vemf emf 0 dc {vdd}
rsup emf sx 1
lsup sx vdd 1n
iref vdd irefn dc 250u
rref vdd irefn 200k
cref vdd irefn 0.2p

* 20 mV EMF is -30 dBm available from 50 ohm. The sine starts at zero phase,
* so the source sits at 0 V in the operating point.
vsrc src 0 dc 0 sin(0 20m 5.2e9)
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
save v(src) v(rfout) v(coll) v(xdut.xcascode.mid)

* tran runs without uic, so it starts from the DC operating point, in which
* the mirror biases Q1 from iref.
tran 1p 12n 0 2p
let source = v(src)
let output = v(rfout)
let coll = v(coll)
let mid = v(xdut.xcascode.mid)
wrdata tone.txt source output coll mid
.endc
.end
