* ovafront-lna rfin swept beyond both rails, supply on, off and floating
.include circuits/coils.spice
.include circuits/lna.spice

* FIXTURE
* The supply runs at on_supply in the first sweep and at 0 V in the other two, where the
* reference and the logic are off as well. The last sweep opens rsup, so vdd floats on
* cfloat and on what the pad lifts it to through diodevdd.
.param on_supply=1.65
vemf emf 0 dc {on_supply}
rsup emf sx 1
lsup sx vdd 1n
cfloat vdd 0 100p
vpin vdd vddcore dc 0                       ; core current meter
iref vdd irefn dc 250u
rref vdd irefn 200k
cref vdd irefn 0.2p
rload rfout 0 50

* DRIVE
* 1 ohm stands in for the source, so that the pad follows the drive well past each rail
vdrive src 0 dc 0
rsrc src rfin 1

* LOGIC PINS, HIGH GAIN
vlogic logic 0 dc 1.2
ren logic en 1k
rgain logic gain 1k

* ESD RAIL METER
vesd vddcore vddesd dc 0                    ; rf_esd's own vdd current

xdut rfcore emit coll vtank rfout vddcore irefn 0 en gain lna_core
xcoils rfin pad emit coll vtank 0 lna_coils
xpad pad rfcore vddesd 0 lna_pad

* DIODE TWINS
* ngspice ties every gnd to node 0, so rf_esd's gnd cannot be metered, and the extraction
* names its diodes as it likes. Each twin is the kit's cell with its terminals copying the
* pad and vdd, so its current is that diode's. benches/post_rfin_dc.py holds the twins to
* the pad and rail currents.
etwinpad twinpad 0 pad 0 1
etwinvdd twinvdd 0 vddesd 0 1
xdvsstwin twinvdd twinpad twinvss diodevss_2kv
vdvsstwin 0 twinvss dc 0                    ; forward current of diodevss
xdvddtwin twinvddd twinpad 0 diodevdd_2kv
vdvddtwin twinvddd twinvdd dc 0             ; forward current of diodevdd

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pad) v(vddcore) v(emit) v(coll) v(xdut.base) v(xdut.cbase) v(xdut.xcascode.gq2) v(xdut.xcascode.mid) vdrive#branch vesd#branch vdvsstwin#branch vdvddtwin#branch

* Each sweep starts afresh from the pad at 0 V and runs outward, because an operating
* point taken from the supply on, or from the pad far past a rail, fails at the cold
* corners. There the HBTs' self-heating stalls near zero current unless every node has
* 10 Gohm to ground, which adds under 1 nA to the drive current.
foreach case on off float
  foreach way up down
    reset
    option rshunt=1e10
    strcmp first $case on
    if $first <> 0
      alter vemf dc = 0
      alter iref dc = 0
      alter vlogic dc = 0
    end
    strcmp last $case float
    if $last = 0
      alter rsup = 1e12
    end
    strcmp rising $way up
    if $rising = 0
      dc vdrive 0 3.15 0.01
    else
      dc vdrive 0 -1.5 -0.01
    end
    let pad = v(pad)
    let vdd = v(vddcore)
    let into_pad = -i(vdrive)
    let rail = -i(vesd)
    let dvdd = i(vdvddtwin)
    let dvss = i(vdvsstwin)
    let q1_vbe_rev = v(emit) - v(xdut.base)
    let q1_vce = v(xdut.xcascode.mid) - v(emit)
    let q2_vbe_rev = v(xdut.xcascode.mid) - v(xdut.cbase)
    let q2_vbe_rev_gq2 = v(xdut.xcascode.mid) - v(xdut.xcascode.gq2)
    let q2_vce = v(coll) - v(xdut.xcascode.mid)
    wrdata dc_{$case}_{$way}.txt pad vdd into_pad rail dvdd dvss q1_vbe_rev q1_vce q2_vbe_rev q2_vbe_rev_gq2 q2_vce
    destroy all
  end
end
.endc
.end
