* Capacitive tap of the collector tank to 50 ohm
.subckt lc_load coll vtank rfout gnd
xc1 coll rfout cap_cmim w=18u l=18u         ; series arm, 0.49 pF, tank near 5.1 GHz at tt with the drawn collector straps
xc2 rfout gnd cap_cmim w=18.5u l=18.5u      ; shunt arm, 0.52 pF, 50 ohm seen as about 290 ohm

* TANK LOSS
* Brings the tank's own loss near the tap's resistance, so S22 holds at the band edges
* over the cap corners, and lowers the collector swing under a tone. No DC flows.
xrq coll vtank gnd rppd w=2u l=11.3u        ; 1.5 kohm, about 390 ohm with Ld's loss
.ends lc_load
