* ovafront-lna two-tone, tones centred on 5.2 GHz
.include circuits/coils.spice
.include circuits/lna.spice

* FIXTURE
vemf emf 0 dc {vdd}
rsup emf sx 1
lsup sx vdd 1n
iref vdd irefn dc 250u
rref vdd irefn 200k
cref vdd irefn 0.2p

* The tone spacing (spacing, Hz) and the available power per tone (pin, dBm) come
* from signoff sim --at. Both sines start at zero phase, so the source sits at 0 V
* in the operating point.
vtone1 src tone dc 0 sin(0 {sqrt(0.4 * pow(10, pin / 10))} {5.2e9 - spacing / 2})
vtone2 tone 0 dc 0 sin(0 {sqrt(0.4 * pow(10, pin / 10))} {5.2e9 + spacing / 2})
rsrc src rfin 50
rload rfout 0 50

* LOGIC PINS, HIGH GAIN
vlogic logic 0 dc 1.2
ren logic en 1k
rgain logic gain 1k

xdut rfcore emit coll vtank rfout vdd irefn 0 en gain lna_core
xcoils rfin pad emit coll vtank 0 lna_coils
xpad pad rfcore vdd 0 lna_pad

* TOLERANCES
* The IM3 products are a few microvolts at rfout, close to the default vntol (1 uV)
* and to the error that reltol=1e-4 allows on the tones. trtol is raised 100 times
* with reltol, so the step control keeps every step at 2 ps, since uneven steps
* move the products. Of several .options lines ngspice runs with the last, so this
* one overrides the reltol that signoff puts in front of the deck.
.options reltol=1e-6 vntol=1e-10 trtol=700

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rfout)

* SETTLING AND WINDOW
* The base network settles in about 100 ns, so nothing is kept before it. Then come
* 20 ns for the settling check and the window, a whole number of beat periods and
* at least 100 ns long.
let spacing = @vtone2[sin][2] - @vtone1[sin][2]
let beats = ceil(100n * spacing - 1e-6)
let start = 100n
let stop = start + 20n + beats / spacing
echo "twotone: spacing $&spacing Hz, $&beats beats, stop $&stop s"

tran 1p $&stop $&start 2p
let source = v(src)
let output = v(rfout)
wrdata twotone.txt source output

* The listing gives the tolerances that the simulator ran with. $reltol keeps the
* first .options line's value, so it cannot show them.
option
.endc
.end
