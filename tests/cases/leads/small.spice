* amp, extracted by Magic
.subckt amp in out vdd gnd
X1 in base cap_cmim l=20u w=20u
X2 out base emit gnd npn13g2 nx=10
X3 out base emit gnd npn13g2 nx=10
X4 vdd out gnd rppd l=0.5u w=10u b=0
X5 gnd gnd gnd gnd npn13g2 nx=10
Cw0 base out 4.12e-18
Cw1 base emit 2e-18
.ends amp
