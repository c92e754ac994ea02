* ovafront-lna mode changes under a -30 dBm tone at 5.2 GHz
.include circuits/coils.spice
.include circuits/lna.spice

* FIXTURE
* Each run starts from the operating point of its first mode, and en, gain and the
* reference source change at 50 ns with 1 ns edges, as set per run in .control.
vemf emf 0 dc {vdd}
rsup emf sx 1
lsup sx vdd 1n
vpin vdd vddcore dc 0                       ; core current meter
iref vdd irefs pwl(0 250u 1 250u)
vref irefs irefn dc 0                       ; reference current meter
rref vdd irefn 200k
cref vdd irefn 0.2p

* 20 mV EMF is -30 dBm available from 50 ohm. The sine starts at zero phase,
* so the source sits at 0 V in the operating point.
vsrc src 0 dc 0 sin(0 20m 5.2e9)
rsrc src rfin 50
rload rfout 0 50

* LOGIC PINS
ven logic_en 0 pwl(0 1.2 1 1.2)
ren logic_en enr 1k
vmen enr en dc 0                            ; en pin current meter
vgain logic_gain 0 pwl(0 1.2 1 1.2)
rgain logic_gain gainr 1k
vmgain gainr gain dc 0                      ; gain pin current meter

xdut rfcore emit coll vtank rfout vddcore irefn 0 en gain lna_core
xcoils rfin pad emit coll vtank 0 lna_coils
xpad pad rfcore vddcore 0 lna_pad

* Ten times ngspice's default gmin, because the extracted core found no operating point
* in standby at tt and 1.65 V with the default, and gmin stepping from the first iteration
* then failed at 1.5 V. It adds 10 pA a volt across each junction.
.option gmin=1e-11

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rfout) v(en) v(gain) vpin#branch vref#branch vmen#branch vmgain#branch v(vddcore) v(emit) v(coll) v(vtank) v(irefn)
+ v(xdut.base) v(xdut.cbase) v(xdut.xcascode.mid) v(xdut.xcascode.gq2) v(xdut.xcascode.gdump)
+ v(xdut.xmirror.bref) v(xdut.xmirror.eref) v(xdut.en_b) v(xdut.en_v) v(xdut.hg) v(xdut.lg) v(xdut.xmode.hg_b) v(xdut.xmode.lg_b)
+ v(xdut.xmode.hgn) v(xdut.xmode.lgn) v(xdut.xmode.pull1) v(xdut.xmode.pull2)
+ v(xdut.xcascode.hold1) v(xdut.xcascode.hold2) v(xdut.xcascode.bleed)

* The envelope is read over windows of whole cycles, so every step is at most 18 ps, eleven
* points a cycle. Its level against the final value is all that the timing needs, and a
* window's peak Vce reads at most 3 % of the collector swing low.

* CHANGES
* 1 turn-on with the reference flowing, 2 gain down, 3 gain up, 4 turn-off with the
* reference source stopping as en falls
foreach change 1 2 3 4
  if $change = 1
    alter @ven[pwl] = [ 0 0 50n 0 51n 1.2 ]
  end
  if $change = 2
    alter @ven[pwl] = [ 0 1.2 1 1.2 ]
    alter @vgain[pwl] = [ 0 1.2 50n 1.2 51n 0 ]
  end
  if $change = 3
    alter @vgain[pwl] = [ 0 0 50n 0 51n 1.2 ]
  end
  if $change = 4
    alter @vgain[pwl] = [ 0 1.2 1 1.2 ]
    alter @ven[pwl] = [ 0 1.2 50n 1.2 51n 0 ]
    alter @iref[pwl] = [ 0 250u 50n 250u 51n 0 ]
  end
  tran 18p 300n 0 18p
  let source = v(src)
  let output = v(rfout)
  let core = i(vpin)
  let reference = i(vref)
  let en = v(en)
  let gain = v(gain)
  let vdd = v(vddcore)
  let emit = v(emit)
  let coll = v(coll)
  let vtank = v(vtank)
  let iref = v(irefn)
  let base = v(xdut.base)
  let cbase = v(xdut.cbase)
  let mid = v(xdut.xcascode.mid)
  let gq2 = v(xdut.xcascode.gq2)
  let gdump = v(xdut.xcascode.gdump)
  let bref = v(xdut.xmirror.bref)
  let eref = v(xdut.xmirror.eref)
  let en_b = v(xdut.en_b)
  let en_v = v(xdut.en_v)
  let hg = v(xdut.hg)
  let lg = v(xdut.lg)
  let hg_b = v(xdut.xmode.hg_b)
  let lg_b = v(xdut.xmode.lg_b)
  let hgn = v(xdut.xmode.hgn)
  let lgn = v(xdut.xmode.lgn)
  let pull1 = v(xdut.xmode.pull1)
  let pull2 = v(xdut.xmode.pull2)
  let hold1 = v(xdut.xcascode.hold1)
  let hold2 = v(xdut.xcascode.hold2)
  let bleed = v(xdut.xcascode.bleed)
  let en_pin = i(vmen)
  let gain_pin = i(vmgain)
  wrdata modes_{$change}.txt source output core reference en gain vdd emit coll vtank iref base cbase mid gq2 gdump bref eref en_b en_v hg lg hg_b lg_b hgn lgn pull1 pull2 hold1 hold2 bleed en_pin gain_pin
  let end_ns = time[length(time) - 1] * 1e9
  echo "end_{$change}_ns = $&end_ns"
  destroy all
end
.endc
.end
