* ovafront-lna noise figure, 5.1 to 5.3 GHz
.include circuits/coils.spice
.include circuits/lna.spice

* FIXTURE
vemf emf 0 dc {vdd}
rsup emf sx 1
lsup sx vdd 1n
iref vdd irefn dc 250u
rref vdd irefn 200k
cref vdd irefn 0.2p

* The load stands for the next stage, whose noise is not the amplifier's.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50 noisy=0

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

* Hold the source resistor at 290 K. The corner's temperature comes from .temp,
* which ngspice also sets as the variable temp. dtemp={16.85-temper} on the
* instance gives a noiseless resistor, and temp=16.85 gives the noise of 317 K.
echo "corner temperature $temp C, source resistor at 16.85 C"
let dt = 16.85 - $temp
alter @rsrc[dtemp] = dt

* One point per summary keeps each device's output density, so that the
* post script can refer rsrc's own share to the input and check it.
noise v(rfout) vsrc lin 21 5.1e9 5.3e9 1
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum onoise_rsrc
.endc
.end
