* ovafront-lna input match quantities at the bias point
.include circuits/coils.spice
.include circuits/lna.spice

* FIXTURE
vemf emf 0 dc {vdd}
rsup emf sx 1
lsup sx vdd 1n
iref vdd irefn dc 250u
rref vdd irefn 200k
cref vdd irefn 0.2p
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

* LOGIC PINS, HIGH GAIN
vlogic logic 0 dc 1.2
ren logic en 1k
rgain logic gain 1k

xdut rfcore emit coll vtank rfout vdd irefn 0 en gain lna_core
xcoils rfin pad emit coll vtank 0 lna_coils
xpad pad rfcore vdd 0 lna_pad

* Q1 REPLICAS FOR H21
* Four units as in the cascode, biased at Q1's own Vbe and Vce, with and without Cex
vcbare cbare 0 dc 0.6
vbbare bbare 0 dc 0.8
lbbare bbare bbare_ac 1
ibbare 0 bbare_ac dc 0 ac 1
xbare1 cbare bbare_ac 0 0 npn13G2 Nx=10
xbare2 cbare bbare_ac 0 0 npn13G2 Nx=10
xbare3 cbare bbare_ac 0 0 npn13G2 Nx=10
xbare4 cbare bbare_ac 0 0 npn13G2 Nx=10

vcex cex 0 dc 0.6
vbex bex 0 dc 0.8
lbex bex bex_ac 1
ibex 0 bex_ac dc 0 ac 1
xex1 cex bex_ac 0 0 npn13G2 Nx=10
xex2 cex bex_ac 0 0 npn13G2 Nx=10
xex3 cex bex_ac 0 0 npn13G2 Nx=10
xex4 cex bex_ac 0 0 npn13G2 Nx=10
xexcap bex_ac 0 cap_cmim w=18.3u l=18.3u

.control
set num_threads=1

* BIAS POINT
op
let q1_vbe_v = v(xdut.base) - v(emit)
let q1_vce_v = v(xdut.xcascode.mid) - v(emit)
let q2_vce_v = v(coll) - v(xdut.xcascode.mid)
let supply_ma = -1000 * i(vemf)
print q1_vbe_v q1_vce_v q2_vce_v supply_ma
let vbe = q1_vbe_v
let vce = q1_vce_v
alter vbbare dc = vbe
alter vcbare dc = vce
alter vbex dc = vbe
alter vcex dc = vce
op
let replica_ic_ma = -1000 * i(vcbare)
print replica_ic_ma

* TRANSIT FREQUENCY BY H21 AT 5.2 GHZ
ac lin 1 5.2e9 5.2e9
let ft_q1_ghz = mag(i(vcbare)) * 5.2
let ft_eff_ghz = mag(i(vcex)) * 5.2
let le_for_50_nh = 50 / (2 * 3.14159265 * ft_eff_ghz)
print ft_q1_ghz ft_eff_ghz le_for_50_nh
.endc
.end
