* ovafront-lna standby, powered up with en low
.include circuits/coils.spice
.include circuits/lna.spice

* FIXTURE
* The supply ramps over 5 to 6 us. The reference network is set per run in .control.
vemf emf 0 pwl(0 0 5u 0 6u {vdd})
rsup emf sx 1
lsup sx vdd 1n
vpin vdd vddcore dc 0                       ; core current meter
iref vdd irefs pwl(0 0 5u 0 6u 250u)
vref irefs irefn dc 0                       ; reference current meter
rref vdd irefn 200k
cref vdd irefn 0.2p
rsrc rfin 0 50
rload rfout 0 50

* LOGIC PINS, STANDBY
ren 0 en 1k
vlogic logic 0 dc 1.2
rgain logic gain 1k

xdut rfcore emit coll vtank rfout vddcore irefn 0 en gain lna_core
xcoils rfin pad emit coll vtank 0 lna_coils
xpad pad rfcore vddcore 0 lna_pad

* UNIT TWINS
* The extraction renumbers its devices, so a unit's current is read from a twin whose
* terminals copy that unit's nodes: a Q1 unit, Q2's unit on cbase, one of its units on
* gq2 and one dump unit. benches/post_standby.py checks each twin's size against the
* netlist.
eq1c q1c 0 xdut.xcascode.mid 0 1
eq1b q1b 0 xdut.base 0 1
eq1e q1e 0 emit 0 1
vq1 q1c q1cm dc 0
xq1twin q1cm q1b q1e 0 npn13G2 Nx=10
eq2ab q2ab 0 xdut.cbase 0 1
eq2ae q2ae 0 xdut.xcascode.e2a 0 1
eq2c q2c 0 coll 0 1
vq2a q2c q2acm dc 0
xq2atwin q2acm q2ab q2ae 0 npn13G2 Nx=10
eq2bb q2bb 0 xdut.xcascode.gq2 0 1
eq2be q2be 0 xdut.xcascode.e2b 0 1
vq2b q2c q2bcm dc 0
xq2btwin q2bcm q2bb q2be 0 npn13G2 Nx=10
eq3b q3b 0 xdut.xcascode.gdump 0 1
eq3e q3e 0 xdut.xcascode.e3a 0 1
eq3c q3c 0 vtank 0 1
vq3 q3c q3cm dc 0
xq3twin q3cm q3b q3e 0 npn13G2 Nx=9

* Gear with a bounded step, because the HBT self-heating network stalls near zero current
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(emf) v(vdd) v(vtank) v(coll) v(emit) v(xdut.base) v(xdut.cbase) v(xdut.xcascode.mid) v(irefn) vpin#branch vref#branch vq1#branch vq2a#branch vq2b#branch vq3#branch

* REFERENCE NETWORK DISCONNECTED
alter @iref[pwl] = [ 0 0 50u 0 ]
alter rref 1e12
tran 10n 50u 0 10n
let supply_emf = v(emf)
let core = i(vpin)
let reference = i(vref)
let vce_q1 = v(xdut.xcascode.mid) - v(emit)
let vce_q2 = v(coll) - v(xdut.xcascode.mid)
let iref_pin = v(irefn)
let q1_unit = i(vq1)
let q2_on = i(vq2a)
let q2_off = i(vq2b)
let dump = i(vq3)
wrdata standby_open.dat supply_emf core reference vce_q1 vce_q2 iref_pin q1_unit q2_on q2_off dump
let end_open_us = time[length(time) - 1] * 1e6
echo "end_open_us = $&end_open_us"

* REFERENCE FLOWING
alter @iref[pwl] = [ 0 0 5u 0 6u 250u ]
alter rref 200k
tran 10n 50u 0 10n
let supply_emf = v(emf)
let core = i(vpin)
let reference = i(vref)
let vce_q1 = v(xdut.xcascode.mid) - v(emit)
let vce_q2 = v(coll) - v(xdut.xcascode.mid)
let iref_pin = v(irefn)
let q1_unit = i(vq1)
let q2_on = i(vq2a)
let q2_off = i(vq2b)
let dump = i(vq3)
wrdata standby_flowing.dat supply_emf core reference vce_q1 vce_q2 iref_pin q1_unit q2_on q2_off dump
let end_flowing_us = time[length(time) - 1] * 1e6
echo "end_flowing_us = $&end_flowing_us"
.endc
.end
