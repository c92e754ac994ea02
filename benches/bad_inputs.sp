* ovafront-lna pins left floating, toggled or overdriven around the supply ramp
.include circuits/coils.spice
.include circuits/lna.spice

* FIXTURE
* The supply ramps over 5 to 6 us and the reference with it, unless a run sets it later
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

* LOGIC PINS
* Each pin's driver sits behind a 1 kohm resistor whose value a run sets, 1 Tohm for a
* floating pin
ven logic_en 0 pwl(0 1.2 1 1.2)
ren logic_en en 1k
vgain logic_gain 0 pwl(0 1.2 1 1.2)
rgain logic_gain gain 1k

xdut rfcore emit coll vtank rfout vddcore irefn 0 en gain lna_core
xcoils rfin pad emit collm vtank 0 lna_coils
xpad pad rfcore vddcore 0 lna_pad
vcoll collm coll dc 0                       ; load coil current meter

* Gear with a 5 ns step, because the HBT self-heating network stalls near zero current
* (a 10 ns step stopped Qref at fast_cold)
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(gain) vpin#branch vref#branch vcoll#branch v(vddcore) v(emit) v(coll) v(vtank) v(irefn)
+ v(xdut.base) v(xdut.cbase) v(xdut.xcascode.mid) v(xdut.xcascode.gq2) v(xdut.xcascode.gdump)
+ v(xdut.xmirror.bref) v(xdut.xmirror.eref) v(xdut.en_b) v(xdut.en_v) v(xdut.hg) v(xdut.lg) v(xdut.xmode.hg_b) v(xdut.xmode.lg_b)
+ v(xdut.xmode.hgn) v(xdut.xmode.lgn) v(xdut.xmode.pull1) v(xdut.xmode.pull2)
+ v(xdut.xcascode.hold1) v(xdut.xcascode.hold2) v(xdut.xcascode.bleed)

* CASES
* 1 en floating, 2 gain floating, 3 en toggling every 200 ns through the supply ramp and
* high from 7 us, 4 the reference 20 us after the supply with en high, 5 both pins at 1.32 V
foreach case 1 2 3 4 5
  if $case = 1
    alter ren 1e12
  end
  if $case = 2
    alter ren 1k
    alter rgain 1e12
  end
  if $case = 3
    alter rgain 1k
    alter @ven[pwl] = [ 0 0 4.8u 0 4.801u 1.2 5u 1.2 5.001u 0 5.2u 0 5.201u 1.2 5.4u 1.2 5.401u 0 5.6u 0 5.601u 1.2 5.8u 1.2 5.801u 0 6u 0 6.001u 1.2 6.2u 1.2 6.201u 0 6.4u 0 6.401u 1.2 6.6u 1.2 6.601u 0 6.8u 0 6.801u 1.2 ]
  end
  if $case = 4
    alter @ven[pwl] = [ 0 1.2 1 1.2 ]
    alter @iref[pwl] = [ 0 0 25u 0 26u 250u ]
  end
  if $case = 5
    alter @iref[pwl] = [ 0 0 5u 0 6u 250u ]
    alter @ven[pwl] = [ 0 1.32 1 1.32 ]
    alter @vgain[pwl] = [ 0 1.32 1 1.32 ]
  end
  tran 5n 30u 0 5n
  let core = i(vpin)
  let coil = i(vcoll)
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
  wrdata bad_input_{$case}.txt core coil reference en gain vdd emit coll vtank iref base cbase mid gq2 gdump bref eref en_b en_v hg lg hg_b lg_b hgn lgn pull1 pull2 hold1 hold2 bleed
  let end_us = time[length(time) - 1] * 1e6
  echo "end_{$case}_us = $&end_us"
  destroy all
end
.endc
.end
