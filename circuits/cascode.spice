* Common-emitter, common-base cascode
.subckt cascode rfin base emit cbase coll gnd

* INPUT DEVICE
* Four units of ten emitters at 1.25 mA each, so Ropt lands near 50 ohm with Cex
xq1a mid base emit gnd npn13G2 Nx=10
xq1b mid base emit gnd npn13G2 Nx=10
xq1c mid base emit gnd npn13G2 Nx=10
xq1d mid base emit gnd npn13G2 Nx=10

* CASCODE DEVICE
* Same emitter count as Q1, for a low Vbe and Q1's headroom at slow_cold
xq2a coll cbase mid gnd npn13G2 Nx=10
xq2b coll cbase mid gnd npn13G2 Nx=10
xq2c coll cbase mid gnd npn13G2 Nx=10
xq2d coll cbase mid gnd npn13G2 Nx=10

* DUMMIES
* Ends of Q1's row, shorted, so that every Q1 and Qref unit has a neighbour on each side
xqda gnd gnd gnd gnd npn13G2 Nx=10
xqdb gnd gnd gnd gnd npn13G2 Nx=10

* INPUT NETWORK
xcdc rfin base cap_cmim w=51.6u l=51.6u     ; 4 pF, 7.7 ohm at 5.2 GHz
xcex base emit cap_cmim w=17.6u l=17.6u     ; 0.46 pF, 0.5 pF with the drawn base and emitter straps, for IIP3 at fast_cold

* BLEED
* Holds Q1 under 1.3 V when the reference current is absent or late
xrbl mid gnd gnd rhigh w=1u l=13.4u         ; 20 kohm, 30 to 70 uA
.ends cascode
