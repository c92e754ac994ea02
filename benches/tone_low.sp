* ovafront-lna low gain under a -13 dBm tone at 5.2 GHz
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

* 141.6 mV EMF is -13 dBm available from 50 ohm. The sine starts at zero phase,
* so the source sits at 0 V in the operating point.
vsrc src 0 dc 0 sin(0 141.6m 5.2e9)
rsrc src rfin 50
rload rfout 0 50

* LOGIC PINS, LOW GAIN
vlogic logic 0 dc 1.2
ren logic en 1k
rgain 0 gain 1k

xdut rfcore emit coll vtank rfout vddcore irefn 0 en gain lna_core
xcoils rfin pad emit coll vtank 0 lna_coils
xpad pad rfcore vddcore 0 lna_pad

* UNIT TWINS
* The extraction renumbers its devices, so a unit's current is read from a twin whose
* terminals copy that unit's nodes: Q2's unit that stays on, one of its units that
* switch off, and one dump unit. benches/post_tone_low.py checks each twin's size
* against the netlist.
eq2ab q2ab 0 xdut.cbase 0 1
eq2ae q2ae 0 xdut.xcascode.e2a 0 1
eq2ac q2ac 0 coll 0 1
vq2a q2ac q2acm dc 0
xq2atwin q2acm q2ab q2ae 0 npn13G2 Nx=10
eq2bb q2bb 0 xdut.xcascode.gq2 0 1
eq2be q2be 0 xdut.xcascode.e2b 0 1
vq2b q2ac q2bcm dc 0
xq2btwin q2bcm q2bb q2be 0 npn13G2 Nx=10
eq3b q3b 0 xdut.xcascode.gdump 0 1
eq3e q3e 0 xdut.xcascode.e3a 0 1
eq3c q3c 0 vtank 0 1
vq3 q3c q3cm dc 0
xq3twin q3cm q3b q3e 0 npn13G2 Nx=9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rfout) v(coll) v(vtank) v(emit) v(xdut.base) v(xdut.cbase) v(xdut.xcascode.mid) v(xdut.xcascode.gq2) v(xdut.xcascode.gdump) vpin#branch vq2a#branch vq2b#branch vq3#branch

* The tone rectifies in Q1's base, and its bias then moves with the feed and the mirror
* node for about 100 ns, so the last 20 ns of 150 ns are kept.
tran 1p 150n 130n 4p
let source = v(src)
let output = v(rfout)
let coll = v(coll)
let vtank = v(vtank)
let emit = v(emit)
let base = v(xdut.base)
let cbase = v(xdut.cbase)
let mid = v(xdut.xcascode.mid)
let gq2 = v(xdut.xcascode.gq2)
let gdump = v(xdut.xcascode.gdump)
let core = i(vpin)
let q2_on = i(vq2a)
let q2_off = i(vq2b)
let dump = i(vq3)
wrdata tone_low.txt source output coll vtank emit base cbase mid gq2 gdump core q2_on q2_off dump
.endc
.end
