* ovafront-lna ESD cell, capacitance added at rfin from 5.1 to 5.3 GHz

* FIXTURE
* rfin at 0 V, as Lg holds it to the source, and vdd at the corner's supply
vsup vdd 0 dc {vdd}
vin rfin 0 dc 0 ac 1

xdut rfin vdd 0 rf_esd

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfin) i(vin)
ac lin 21 5.1e9 5.3e9
let y11 = -i(vin) / v(rfin)
wrdata esd_y.txt y11
.endc
.end
