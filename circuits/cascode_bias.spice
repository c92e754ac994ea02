* RC-decoupled base bias for the cascode device
.subckt cascode_bias vtank cbase gnd
xrcb vtank cbase gnd rppd w=2u l=7.5u       ; 1 kohm, Ib2 drop under 10 mV
xccb cbase gnd cap_cmim w=63.2u l=63.2u     ; 6 pF, RF ground to 15 GHz
.ends cascode_bias
