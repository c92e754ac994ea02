* Common-emitter, common-base cascode with its gain step and standby
.subckt cascode rfin base emit cbase coll vtank hg lg en_v vdd gnd

* INPUT DEVICE
* Four units of ten emitters at 1.25 mA each, so Ropt lands near 50 ohm with Cex
xq1a mid base emit gnd npn13G2 Nx=10
xq1b mid base emit gnd npn13G2 Nx=10
xq1c mid base emit gnd npn13G2 Nx=10
xq1d mid base emit gnd npn13G2 Nx=10

* CASCODE DEVICE
* Same emitter count as Q1, for a low Vbe and Q1's headroom at slow_cold. xq2a stays on
* cbase in every mode; xq2b to xq2d sit on their own switched base node gq2.
xq2a coll cbase e2a gnd npn13G2 Nx=10
xq2b coll gq2 e2b gnd npn13G2 Nx=10
xq2c coll gq2 e2c gnd npn13G2 Nx=10
xq2d coll gq2 e2d gnd npn13G2 Nx=10

* DUMP GROUP
* Takes the share of xq2b to xq2d into vtank in low gain, so that no unit ever carries
* more than its high-gain current and Q1 keeps its bias, match and noise. Nine emitters
* a unit centre the step near 11.7 dB in its 10 to 13 dB window.
xq3a vtank gdump e3a gnd npn13G2 Nx=9
xq3b vtank gdump e3b gnd npn13G2 Nx=9
xq3c vtank gdump e3c gnd npn13G2 Nx=9

* SPLIT BALLAST
* The kit spreads each unit's emitter area by 10 % at one sigma, so one unit against three
* spreads the step by 0.78 dB. About 25 mV across each unit's own ballast halves that, for
* 0.45 dB of high-gain S21 and 25 mV of Q1's headroom.
xre2a e2a mid gnd rppd w=10u l=0.5u         ; 20 ohm
xre2b e2b mid gnd rppd w=10u l=0.5u
xre2c e2c mid gnd rppd w=10u l=0.5u
xre2d e2d mid gnd rppd w=10u l=0.5u
xre3a e3a mid gnd rppd w=10u l=0.5u
xre3b e3b mid gnd rppd w=10u l=0.5u
xre3c e3c mid gnd rppd w=10u l=0.5u

* GAIN STEP SWITCHES
* Each switched base node is the output of an inverter between cbase and mid, with its own
* cmim to gnd, so no switch resistance stands in series with an RF-grounded base. The PMOS
* passes cbase, so it is off only with its gate at vdd, and it is wide so that 10 to 20 uA
* of base current drops under 3 mV and the units still share evenly. The NMOS ties an off
* group's bases to mid, never to gnd, because mid reaches 0.9 V at fast_hot against BVEBO
* of 1 V. In standby both groups sit on cbase and no tie conducts, because a tie from a
* charged base node would pump current into mid faster than the holder sinks it.
xpq2 cbase lg gq2 vdd sg13_hv_pmos w=120u l=0.4u ng=12     ; off in low gain only, 120 to 170 ohm
xnq2 gq2 lg mid gnd sg13_hv_nmos w=4u l=0.45u              ; tie in low gain
xcq2 gq2 gnd cap_cmim w=36.5u l=36.5u                       ; 2 pF, base RF ground
xpdump cbase hg gdump vdd sg13_hv_pmos w=120u l=0.4u ng=12 ; off in high gain only
xndump gdump hg mid gnd sg13_hv_nmos w=4u l=0.45u          ; tie in high gain
xcdump gdump gnd cap_cmim w=36.5u l=36.5u                   ; 2 pF

* DUMMIES
* Ends of Q1's row, shorted, so that every Q1 and Qref unit has a neighbour on each side
xqda gnd gnd gnd gnd npn13G2 Nx=10
xqdb gnd gnd gnd gnd npn13G2 Nx=10

* INPUT NETWORK
xcdc rfin base cap_cmim w=51.6u l=51.6u     ; 4 pF, 7.7 ohm at 5.2 GHz
xcex base emit cap_cmim w=15.6u l=15.6u     ; 0.36 pF, 0.41 pF with the drawn straps; raises Ropt to meet the ESD cell's 85 fF at rfin

* BLEED
* Holds Q1 under 1.3 V when the reference current is absent or late, and opens in standby
xrbl mid bleed gnd rhigh w=1u l=13.4u       ; 20 kohm, 30 to 70 uA
xnbl bleed en_v gnd gnd sg13_hv_nmos w=4u l=0.45u ; 500 to 900 ohm, 4 % of the bleed

* STANDBY HOLDER
* With Q1 off, Q2 and the dump units follow cbase and this sink sets mid at cbase less
* a Vbe of under 100 nA a unit, so Q1 sees at most about 1.25 V. Three long devices keep
* it under 1 uA. Their gates sit at vdd in every mode, since a stack switched off leaves
* its inner nodes floating, and the gate edges kick them past the rails.
xnh1 mid vdd hold1 gnd sg13_hv_nmos w=0.3u l=10u ; 0.2 to 0.7 uA at 1.2 V
xnh2 hold1 vdd hold2 gnd sg13_hv_nmos w=0.3u l=10u
xnh3 hold2 vdd gnd gnd sg13_hv_nmos w=0.3u l=10u
.ends cascode
