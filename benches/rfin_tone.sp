* ovafront-lna 5.2 GHz tone into a powered-down core, supply at 0 V or floating
.include circuits/coils.spice
.include circuits/lna.spice

* FIXTURE
* The supply, the reference and the logic are off. A run with floating at 1 opens rsup, so
* vdd floats on cfloat and on what the pad lifts it to through diodevdd.
.param floating=0
vemf emf 0 dc 0
rsup emf sx {1 + floating * 1e12}
lsup sx vdd 1n
cfloat vdd 0 100p
vpin vdd vddcore dc 0                       ; core current meter
rref vdd irefn 200k
cref vdd irefn 0.2p
rload rfout 0 50

* The amplitude is set per step in .control. The sine starts at zero phase,
* so the source sits at 0 V in the operating point.
vsrc src 0 dc 0 sin(0 20m 5.2e9)
rsrc src rfin 50

* LOGIC PINS, OFF
vlogic logic 0 dc 0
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
* pad and vdd, so its current is that diode's, junction charge included.
* benches/post_rfin_tone.py holds the twins' means to the pad and rail currents.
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
save v(src) v(pad) v(vddcore) v(irefn) v(emit) v(coll) v(xdut.base) v(xdut.cbase) v(xdut.xcascode.gq2) v(xdut.xcascode.mid) vsrc#branch vesd#branch vdvsstwin#branch vdvddtwin#branch

* Each step starts from the DC operating point and runs 200 ns, of which the last
* 41 ns are kept, since ngspice's first saved point falls a little after tstart.
* Q1's base, the mirror node behind it and a floating vdd charge through junctions
* for microseconds, and benches/post_rfin_tone.py reads how far they still move from
* one 20 ns to the next.
foreach pin -10 -8 -6 -4 -2 0 2 4 6 8 10
  let emf = sqrt(8 * 50 * 1e-3) * 10^($pin / 20)
  alter @vsrc[sin] = [ 0 $&emf 5.2e9 ]
  tran 1p 200n 159n 2p
  let source = v(src)
  let pad = v(pad)
  let vdd = v(vddcore)
  let mirror = v(irefn)
  let into_pad = -i(vsrc)
  let rail = -i(vesd)
  let dvdd = i(vdvddtwin)
  let dvss = i(vdvsstwin)
  let emit = v(emit)
  let base = v(xdut.base)
  let mid = v(xdut.xcascode.mid)
  let coll = v(coll)
  let cbase = v(xdut.cbase)
  let gq2 = v(xdut.xcascode.gq2)
  let supply = @rsup[resistance] + 0 * source
  wrdata tone_{$pin}dbm.txt source pad vdd mirror into_pad rail dvdd dvss emit base mid coll cbase gq2 supply
  destroy all
end
.endc
.end
