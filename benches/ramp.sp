* ovafront-lna supply ramp with the reference current before, with and after it, and without it
.include circuits/coils.spice
.include circuits/lna.spice

* FIXTURE
* The supply ramps over 5 to 6 us. The reference PWL is set per run in .control.
vemf emf 0 pwl(0 0 5u 0 6u {vdd})
rsup emf sx 1
lsup sx vdd 1n
vpin vdd vddcore dc 0                       ; core current meter
iref vdd irefs pwl(0 0 5u 0 6u 250u)
* Meter the source alone, ahead of rref and cref. The current into irefn also carries rref's
* share, which follows the supply, so it would place the early reference's arrival at the end
* of the supply ramp.
vref irefs irefn dc 0                       ; reference current meter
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

* Gear with a bounded step, so that the cold ramps do not stall in the HBT self-heating network
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(emf) v(vdd) v(vtank) v(xdut.xcascode.mid) v(emit) v(coll) vpin#branch vemf#branch vref#branch

* WITH THE SUPPLY
alter @iref[pwl] = [ 0 0 5u 0 6u 250u ]
tran 10n 50u 0 10n
let vce_q1 = v(xdut.xcascode.mid) - v(emit)
let vce_q2 = v(coll) - v(xdut.xcascode.mid)
let core = i(vpin)
let supply = -i(vemf)
let pin = v(vdd)
let vtank = v(vtank)
let supply_emf = v(emf)
let reference = i(vref)
wrdata ramp_with.dat supply_emf reference vce_q1 vce_q2 core supply pin vtank
let end_with_us = time[length(time) - 1] * 1e6
echo "end_with_us = $&end_with_us"

* 5 US BEFORE THE SUPPLY
alter @iref[pwl] = [ 0 0 1u 250u ]
tran 10n 50u 0 10n
let vce_q1 = v(xdut.xcascode.mid) - v(emit)
let vce_q2 = v(coll) - v(xdut.xcascode.mid)
let core = i(vpin)
let supply = -i(vemf)
let pin = v(vdd)
let vtank = v(vtank)
let supply_emf = v(emf)
let reference = i(vref)
wrdata ramp_before.dat supply_emf reference vce_q1 vce_q2 core supply pin vtank
let end_before_us = time[length(time) - 1] * 1e6
echo "end_before_us = $&end_before_us"

* 20 US AFTER THE SUPPLY
alter @iref[pwl] = [ 0 0 25u 0 26u 250u ]
tran 10n 50u 0 10n
let vce_q1 = v(xdut.xcascode.mid) - v(emit)
let vce_q2 = v(coll) - v(xdut.xcascode.mid)
let core = i(vpin)
let supply = -i(vemf)
let pin = v(vdd)
let vtank = v(vtank)
let supply_emf = v(emf)
let reference = i(vref)
wrdata ramp_after.dat supply_emf reference vce_q1 vce_q2 core supply pin vtank
let end_after_us = time[length(time) - 1] * 1e6
echo "end_after_us = $&end_after_us"

* REFERENCE NETWORK DISCONNECTED
* The bleed alone holds Q1 here, the case of a supply that is up while the reference is absent.
* rref would feed the mirror about 4 uA from vdd, so it is opened with the source.
alter @iref[pwl] = [ 0 0 50u 0 ]
alter rref 1e12
tran 10n 50u 0 10n
let vce_q1 = v(xdut.xcascode.mid) - v(emit)
let vce_q2 = v(coll) - v(xdut.xcascode.mid)
let core = i(vpin)
let supply = -i(vemf)
let pin = v(vdd)
let vtank = v(vtank)
let supply_emf = v(emf)
let reference = i(vref)
wrdata ramp_open.dat supply_emf reference vce_q1 vce_q2 core supply pin vtank
let end_open_us = time[length(time) - 1] * 1e6
echo "end_open_us = $&end_open_us"
.endc
.end
