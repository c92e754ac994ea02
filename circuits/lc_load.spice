* Capacitive tap of the collector tank to 50 ohm
.subckt lc_load coll rfout gnd
xc1 coll rfout cap_cmim w=20u l=20u         ; series arm of the tap
xc2 rfout gnd cap_cmim w=22u l=22u          ; shunt arm, about 250 ohm at the collector
.ends lc_load
