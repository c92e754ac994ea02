* ovafront-lna single-tone sweep, -40 to 0 dBm at 5.2 GHz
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

* The amplitude is set per step in .control. The sine starts at zero phase,
* so the source sits at 0 V in the operating point.
vsrc src 0 dc 0 sin(0 20m 5.2e9)
rsrc src rfin 50
rload rfout 0 50

* LOGIC PINS
* en high, and gain high unless a run sets gain_pin to 0
.param gain_pin=1.2
vlogic logic 0 dc 1.2
ren logic en 1k
vgain logic_gain 0 dc {gain_pin}
rgain logic_gain gain 1k

xdut rfcore emit coll vtank rfout vddcore irefn 0 en gain lna_core
xcoils rfin pad emit coll vtank 0 lna_coils
xpad pad rfcore vddcore 0 lna_pad

* TWIN OF RCB
* Device currents cannot be probed in the extraction, whose devices are renumbered. This
* twin has Rcb's size and its ends copy vtank and cbase, so its current is Rcb's at the
* corner's sheet resistance and temperature. benches/post_tone_sweep.py checks the size
* against the netlist.
etwintop twintop 0 vtank 0 1
etwinbase twinbase 0 xdut.cbase 0 1
xrcbtwin twintop twinsense 0 rppd w=2u l=7.5u b=0
vtwin twinsense twinbase dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rfout) v(coll) v(xdut.xcascode.mid) v(emit) v(xdut.base) v(xdut.cbase) vtwin#branch vpin#branch

* Each step starts from the DC operating point and runs 200 ns, of which the last
* 30 ns are kept. A strong tone rectifies in Q1's base, and its bias then moves with
* the feed and the mirror node for about 100 ns.
foreach pin -40 -38 -36 -34 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0
  let emf = sqrt(8 * 50 * 1e-3) * 10^($pin / 20)
  alter @vsrc[sin] = [ 0 $&emf 5.2e9 ]
  tran 1p 200n 170n 2p
  let source = v(src)
  let output = v(rfout)
  let coll = v(coll)
  let mid = v(xdut.xcascode.mid)
  let emit = v(emit)
  let base = v(xdut.base)
  let cbase = v(xdut.cbase)
  let rcb = i(vtwin)
  let core = i(vpin)
  wrdata tone_{$pin}dbm.txt source output coll mid emit base cbase rcb core
  destroy all
end
.endc
.end
