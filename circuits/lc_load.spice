* Capacitive tap of the collector tank to 50 ohm
.subckt lc_load coll rfout gnd
xc1 coll rfout cap_cmim w=18.5u l=18.5u     ; series arm, 0.51 pF, tank at 5.2 GHz with Ld of 2 nH
xc2 rfout gnd cap_cmim w=20.3u l=20.3u     ; shunt arm, 0.62 pF, 50 ohm seen as about 320 ohm
.ends lc_load
