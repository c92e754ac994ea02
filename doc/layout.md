# Drawn core

lna_core is drawn as one flat cell by layout/lna_core.py from the kit's PCells (library SG13_dev). Every device's model, w, l, Nx and ng is read from circuits/*.spice, so a size or a planted fault in a schematic reaches the GDS. The script fails when a device is in one view and not the other. `make gds` writes build/gds/lna_core.gds, which is never committed. doc/plots/lna_core_layout.png is rendered from it by layout/plot.py (`make layout-plot`).

![lna_core](plots/lna_core_layout.png)

## Floorplan

The core is 482 by 200 um (96,476 um2, core_area of `signoff run signoff/lna_core.toml`). The fifteen 6.35 pF units of the supply filter fill a 5 by 3 rectangle on the right, and everything else packs into a strip 147 um wide on its left.

- Q1's four units and Qref's two sit in one column of 7.6 um slots in the order dummy, Q1, Qref, Q1, Q1, Qref, Q1, dummy. Qref's emitter lies at the x of the centroid of Q1's forty emitters, so the mirror shares Q1's centroid in both directions and tracks its temperature. Both dummies are ten-emitter units with every terminal on gnd, and they are in cascode.spice so that the two views hold the same devices.
- Each Q2 unit sits beside its Q1 unit in a second column, and the three dump units (Q3) of the gain step fill that column's other slots, beside Qref and the top dummy. The middle node stays short, and every unit of the cascode shares one temperature. Rbl and its switch lie in the slot at the bottom.
- Every Q2 and dump unit has its own 20 ohm ballast, which stands turned between the mid bar and the unit, centred on the unit's emitter. A ballast is 10.4 um long against the 7.6 um slot, so the ballasts of odd slots form one column and those of even slots a second one 2.7 um east of it. The top one is lowered by 0.6 um to clear the ring. The two columns move the Q2 column and everything east of it 4.2 um to the east.
- Cdc lies left of the column, and the edge of its bottom plate is the base bus. Cex lies over the upper half of Q1's column. C1, C2 and Rcb sit between the column and the filter, with Ccb below and the two halves of Cm above the column. The tank shunt Rq lies under C1, from the foot of the coll bus on Metal2 to the vtank strip of Rcb on TopMetal1. Rf lies along the top edge, next to the filter.
- The mirror's resistors (Rfeed, the ballast, Rcomp) sit below Cdc and left of Ccb. Rcomp stands at the bottom left, and its iref end joins Rfeed's on Metal2, so that its bref end, inside the mirror loop, stays short.
- Cq2 and Cdump, the 2 pF base capacitors of the gain step, lie side by side below Cdc and left of Ccb, Cq2 on the right.
- Above the column, under Cmb, the two gain-step switches share one well. The NMOS ties of the two inverters (xndump and xnq2) stand below the well, each under the Metal4 riser of its base node, and the standby holder lies to their left.
- The mode decoder is one row of thick-oxide MOS under Cma, PMOS on the left in one well and NMOS on the right over a substrate tie, with a channel of Metal3 tracks above the row and the pin pulls above the channel. The switch drivers (xphd, xpld, xnhd, xnld) end each half of the row, and their outputs hg and lg take the two lowest tracks. The standby pull-down on iref ends the row, above the top of the iref bus. en and gain rise on Metal4 to the top edge at its left end.
- gnd is one net. The bottom plates of the filter, Ccb, C2, Cq2 and Cdump make one Metal5 sheet, and the substrate ties join it at the bottom right of the column. The decoder's and the holder's ties reach the column's ring on Metal1.

## Modes as drawn

The decoder and its drivers turn en and gain into hg and lg, which drive the two inverters between cbase and mid. Each unit's current runs through its own ballast in every mode.

| Mode | en, gain | hg, lg | Cascode units on | Gain-step devices |
|---|---|---|---|---|
| high gain | 1, 1 | 1, 0 | Q2a to Q2d, into the coll bus | xpq2 on, xpdump off, xndump ties gdump to mid |
| low gain | 1, 0 | 0, 1 | Q2a into the coll bus, Q3a to Q3c into the vtank lane | xpq2 off, xnq2 ties gq2 to mid, xpdump on |
| standby | 0, either | 0, 0 | none | both switches on and both ties off, the bleed switch off, iref pulled down by xnoff |

The holder's gates sit at vdd, so it sinks its fraction of a microampere from mid in every mode.

## Wiring

The wiring is drawn to a resistance budget as well as to the kit's current densities, because the extraction holds capacitance only. layout/lna_core.py adds up the series resistance of every path from the shapes that it draws and writes the path table beside the GDS (build/gds/lna_core.paths.txt, from `make gds`). A wire fed along its whole length counts a third of its squares. Typical values are the process specification's (Metal1 110, Metal2 to Metal5 88, TopMetal1 18 mohm a square; Via1 to Via4 9 ohm and TopVia1 2.2 ohm a cut), and highest values are the kit's technology LEF (103 mohm a square on Metal2 to Metal5, 20 ohm a Via1 to Via4 cut, 4.0 ohm a TopVia1 cut).

- Every base and collector bar of Q1, Q2 and the dump units is widened over its PCell and cut to Metal2 by a Via1 array along its whole length (140 to 200 cuts a bar).
- Q1's base straps run left on Metal2 and Metal3, joined by a Via2 array along the unit, to a Metal3 to Metal5 pad on the base bus. The bus is the Metal5 edge of Cdc's bottom plate, so each unit takes its current from the plate beside it.
- Q1's emitter strips are cut up through Metal3 to one Metal4 sheet over the column (Via2 and Via3, 156 cuts each), and the emit port is labelled at the sheet's centroid. The two outer units lie 19 um from it and the two inner ones 3.8 um.
- Q1's collectors run right on Metal2 to the mid bar between the columns. Each Q2 and dump unit's emitter strip runs west on Metal2 to the east end of its ballast. Both ends of a ballast are cut to Metal2 along their whole 10 um (24 Via1 cuts an end), and the west end takes the mid bar, directly in the west column and on a Metal2 strap at the unit's emitter row in the east one. A unit's current thus runs from its emitter through its own ballast to the mid bar, and along the bar to Q1's collectors.
- The units of a group are alike to LVS, so each emitter net is labelled on its stub (xcascode_e2a to xcascode_e3c, Metal2). Without the labels the extraction leaves those nets and units with Magic's names, and the benches that probe a unit cannot find it (doc/notes/ballast-layout.md).
- Q2a's base runs right on Metal3 to the cbase bus, and Q2's collectors on Metal2 and Metal3 to the coll bus, a Metal2 bar 5.0 um wide with the coll port at its middle.
- The other bases are cut up through Metal4 and Metal5 to two TopMetal1 lanes over the column, gq2 for Q2b to Q2d and gdump for the dump units (Via1 to Via4 along the whole bar, 27 to 30 TopVia1 cuts under the lane). Both lanes run down past the foot of the column and west to their capacitors, and step down to Metal4 above the column for the switches and the ties. The dump collectors are cut up the same way to a third lane, vtank, which runs east to the filter's top plates. In low gain the dump current comes from Rf through the reservoir's plates.
- Each inverter is its group's switch and tie. The switch's odd stripes take the group's node on a Metal2 strap that meets the lane's Metal4 riser, and its even stripes cbase on a strap common to both switches, where the cbase bus ends after rising past the coll bus. The tie's drain climbs into the same riser with single cuts, its source takes a Metal2 line along the foot of both ties west to the mid bar, and its gate climbs to Metal4 and rises past the switch to its track.
- The bleed switch's gate line runs on Metal4 over the mid bar up to the en_v track, away from the coll bus. The script takes the track from the switch's gate net in the schematic. vdd reaches the decoder on Metal3 along the top edge from Rf's vdd strip.
- The supply path crosses one via level on each side of Rf. Both of Rf's terminals are widened and cut to Metal2 over their whole 46 um, and the vdd and vtank ports sit on those Metal2 strips. The filter's top plates take vtank through a stack at the end of the vtank strip, which carries the dump group's current in low gain.

The budgets, read from the path table of `make gds`, are all met.

| Path | Budget | Typical | Highest vias |
|---|---|---|---|
| Base feed, Cdc's plate to each of Q1's bases | 2 ohm | 0.81 ohm | 1.33 ohm |
| Emitter leg, each Q1 unit to the emit port | 0.3 ohm, within 0.1 ohm of each other | 0.133 to 0.191 ohm | 0.280 to 0.348 ohm |
| Collector, the coll port to each Q2 unit | 1 ohm | 0.58 to 0.92 ohm | 0.78 to 1.18 ohm |
| Base RF ground, Cq2's plate to each of Q2b to Q2d | 1 ohm | 0.64 to 0.69 ohm | 1.04 to 1.10 ohm |
| Base RF ground, Cdump's plate to each dump unit | 1 ohm | 0.70 to 0.78 ohm | 1.14 to 1.24 ohm |
| Ballast leg, the mid bar to each Q2 and dump unit's emitter, the ballast's ends and the unit's strip included | 2.5 ohm, within 0.25 ohm of each other | 1.67 to 1.76 ohm | 2.75 to 2.85 ohm |
| Switch, Ccb's stack up the cbase bus and through the switch's straps to its lane's step (gq2, gdump) | 10 ohm | 4.15, 4.44 ohm | 6.54, 6.77 ohm |
| Tie, the lane's riser through the tie's drain and source to the mid bar (gq2, gdump) | 100 ohm | 41.2, 39.6 ohm | 86.1, 84.3 ohm |
| Driver output, each driver's drain to each gate on hg or lg | 100 ohm | 47.4 to 74.1 ohm | 93.3 to 143.5 ohm |
| Supply path in series with Rf | 1 ohm typical, 2.5 ohm highest | 0.275 ohm | 0.361 ohm |
| Ccb's bottom plate to the gnd port | 0.5 ohm | 0.145 ohm | 0.169 ohm |
| C2's bottom plate to the gnd port | 0.5 ohm | 0.029 ohm | 0.034 ohm |

The path table names the new rows ballast_q2a to ballast_q3c with ballast_spread, gq2_switch, gdump_switch, gq2_tie, gdump_tie, and drive_hg_phd_pdump to drive_lg_nld_nq2 (net, driver, gate). The ballast legs are in series with the 20 ohm ballasts, which the schematic was sized with and the capacitance-only extraction does not see, so a leg is held to an eighth of its ballast. The seven legs lie 0.087 ohm apart, under half a percent of a ballast, so the split between units still follows the ballasts. A switch path stays under a tenth of the switch's 120 ohm at its lowest. The ties and the driver outputs carry no DC, and 100 ohm with a group's 2 pF or a driver's 0.3 pF of gates adds a fraction of a nanosecond to a mode change.

Every wire and via array that carries DC is sized for 9.0 mA into the core, with each unit's stubs and ballast ends at 2.5 mA and the mirror's paths at 0.5 mA, twice the reference. The wiring was first sized for the 6.7 mA of a 3 sigma mismatch sample, and the -13 dBm tone of the low-gain row rectifies the core current on top of its bias. On this core the tone_low bench reads 7.39 mA into the core and 1.90 mA in the busiest unit at fast_cold, the highest of the five corners, with no mismatch (`signoff sim signoff/lna.toml tone_low` at each corner, extracted core), so 9.0 and 2.5 mA leave room for a mismatch sample under the tone.

In each mode four cascode units share the core current, 2.25 mA each at 9.0 mA: Q2's four units in high gain, and xq2a with the three dump units in low gain. The path table gives, for each mode, the worst element on the paths of the units that are on, with every unit at 2.5 mA. In both modes it is the coll bus, 1.80 mA/um on its 5.0 um (0.90 of the kit's limit), because the bus is taken at the whole core current. The worst unit stub is the top dump unit's ballast end, 1.75 mA/um on its 0.8 um Metal2 (0.87), where its stub meets the end 0.6 um off its middle. The vtank lane carries the dump group's current to the filter at 2.2 mA/um on TopMetal1 and 0.50 mA a TopVia1 cut in the filter's stack. The highest ratio to the kit's limit (process specification, section 2.15) in the path table is 0.90, in the coll bus, then 0.875 in Rf's vdd strip and 0.87 in that ballast end. tests/test_layout.py fails on any budget or density over its limit, in either mode, and checks the arithmetic on a drawn wire and via stack of known squares and cuts.

`make leads` puts each path's resistance in series at its node of the extraction, at typical and at highest via resistance, and runs sp, noise and ramp at the five corners (runs/leads.txt). Its record is from the core before the gain step and has not been run again on this core, whose path table adds the leads of the gq2, gdump and dump collector paths and of both sides of every ballast, each named by its unit's emitter net. On that core every binding row held. The worst NF moves from 2.44 dB to 2.51 dB at slow_hot at typical via resistance and to 2.56 dB at the highest, and the filter drop is 24.8 mV at most (slow_cold, highest).

## Substrate ties

Contacted ptap1 ties form a ring round the transistor column with a third strip between the Q1 and Q2 columns. Every unit has a tie on its left and on its right within 10 um of its outline (tests/test_layout.py).

| Units | Left | Right | Also |
|---|---|---|---|
| Q1 | left strip, 1.17 um | middle strip, 1.17 um | |
| dummies | left strip, 1.17 um | middle strip, 1.17 um | bottom or top strip, 1.17 um |
| Q2 | middle strip, 5.38 um | right strip, 1.17 um | bottom or top strip for the outer units, within 10 um |
| dump units (Q3) | middle strip, 5.38 um | right strip, 3.02 um | top strip for the upper unit, 1.17 um |
| Qref | left strip, 9.5 um | middle strip, 9.5 um | |

The decoder's NMOS and the pin pull-down stand beside ptap1 strips of their own, and the holder, the inverters' ties and the bleed switch beside the column's ring. The decoder's PMOS, the gain pull-up and the gain-step switches sit in wells with ntap1 strips 1 um wide (NBL.a), tied to vdd on metal.

## Ports

Every port is labelled on metal in the top cell, in the schematic's order. The emitter nets of Q2 and the dump units carry labels too (see Wiring), but they are not ports.

| Port | Layer | Net |
|---|---|---|
| rfin | TopMetal1 | Cdc's top plate |
| emit | Metal4 | the emitter sheet, at the centroid of Q1's units |
| coll | Metal2 | middle of the coll bus |
| vtank | Metal2 | Rf's vtank strip |
| rfout | TopMetal1 | C2's top plate |
| vdd | Metal2 | Rf's vdd strip |
| iref | TopMetal1 | Cm's top plate |
| gnd | Metal5 | where C2's bottom plate meets the filter |
| en | Metal4 | top edge, x -59.9 um |
| gain | Metal4 | top edge, x -58.4 um |

## Checks

`signoff run signoff/lna_core.toml` ends SIGNOFF PASS, with zero DRC errors in the kit's deck, an LVS match of 83 devices and 10 ports, and the extraction (1114 fF of wiring). The deck runs with its recommended rules (TM2.bR among them). Antenna rules were not run. Density rules run only on cells with density = true, and lna_core does not set it, so they were not run on the core either. The run's core_s21 row, on benches/sp_core.sp without the ESD cell, is met at the five corners, from 15.04 dB at slow_hot to 18.14 dB at fast_cold. The lef check passes on build/lef/lna_core.lef. The planted fault tests/faults/feed_via_dropped.patch starts the stack at Rfeed's base end on Metal2, so that end floats, and LVS reports the net.

Two planted faults of signoff/lna.toml rebuild the core and are judged on its extraction. tests/faults/bleed_switch_polarity.patch puts the bleed switch's gate on en_b, so the bleed conducts in standby. The standby bench at tt reads 41.3 uA into the vdd pin with it, against the 10 uA limit, and 0.393 uA without it (`signoff sim signoff/lna.toml standby --corner tt --samples 0` on a copy with the patch applied and on the tree as it is). tests/faults/no_bleed.patch is not caught on this core. Without the bleed, the ramp bench's vce_peak reads 1.2116 V at fast_hot in its run with the reference network open, the highest of the five corners, against 1.054 V with it and the 1.3 V limit (the faults check of `signoff run signoff/lna.toml`), so its row stays in signoff/pending. The standby holder at mid, on in every mode, holds Q1 there in the bleed's place (doc/notes/ramp.md).

The deck writes its wide-metal space rules (M1.e, M1.f, Mn.e, Mn.f) as a space between a metal and the wide part of the same metal, so it misses two wide lines too close to each other. On a small GDS, two 1 um Metal1 lines 0.20 um apart, two 12 um Metal1 lines 0.40 um apart and two 1 um Metal2 lines 0.22 um apart gave no error, while a 1 um line 0.20 um from a 0.2 um line gave M1.e. For LU.b the deck flags only an N+ area with no part within 20 um of a tie.

layout/rules.py measures both rules on the built GDS. It takes the space beside every wide shape, a wide neighbour included, and the distance from every point of an N+ area to the nearest tie. It prints the least margin of each rule and exits non-zero on a negative one, naming the rule, the space or distance found and where. `make test` runs it through `make rules`, so a negative margin fails CI. The pending row kit_wide_space records the deck's gap. On the built GDS `make rules` prints these least margins.

| Rule | Least space or distance | Margin |
|---|---|---|
| LU.b, nact_fet to a substrate tie | 7.65 um | 12.35 um |
| M1.e, beside Metal1 wider than 0.3 um | 0.300 um | 0.080 um |
| M2.e, beside Metal2 wider than 0.39 um | 0.315 um | 0.075 um |
| M3.e, beside Metal3 wider than 0.39 um | 0.300 um | 0.060 um |
| M4.e, beside Metal4 wider than 0.39 um | 0.500 um | 0.260 um |
| M4.f, beside Metal4 wider than 10 um | 2.300 um | 1.700 um |
| M5.e, beside Metal5 wider than 0.39 um | 0.900 um | 0.660 um |
| M5.f, beside Metal5 wider than 10 um | 2.300 um | 1.700 um |

No Metal1 to Metal3 shape is wider than 10 um, the Metal4 sheet's nearest neighbour is the en_v line, and the core has no TopMetal2. The farthest nact_fet point that LU.b measures lies in the holder's upper device, whose nearest tie is the column's top strip.

## ESD cell

rf_esd is drawn by layout/rf_esd.py beside the core, as a leaf cell of its own that the integrator places at the RF pad. It is 22.52 by 37.05 um (834 um2). From left to right it holds the gnd strap, diodevss_2kv (mirrored), the rfin strap, diodevdd_2kv and the vdd strap, each diode drawn by the kit's esd PCell. With 0.6 um between the two diodes their pad strips land on each other and form the rfin strap. diodevss's n-type guard ring joins vdd and diodevdd's p-type ring joins gnd, each through a Metal2 bar 1.35 um wide with Via1 over the ring's Metal1. The ports are labelled on Metal3 at the centre of each strap, so the pad's stack comes down onto rfin from above.

Each ESD path is sized for a 2 kV HBM pulse, about 1.33 A at its peak. Every strap runs on Metal2 and Metal3 together, as wide as the diode terminal that it lies on and over its whole length.

| Path | Metal2 and Metal3 strap | Via2 cuts | Terminal |
|---|---|---|---|
| rfin | 3.60 um wide | 364 | each diode's pad terminal, 3.60 by 21.56 um |
| vdd | 3.60 um wide | 567 | diodevdd's vdd terminal, 3.60 by 29.60 um |
| gnd | 3.60 um wide | 567 | diodevss's vss terminal, 3.60 by 29.60 um |

Magic cannot extract the kit's ESD devices, so the script also writes build/gds/rf_esd.extracted.spice, the netlist on which the cell signs off. It holds the two diodes as drawn, checked against circuits/rf_esd.spice, and the capacitance of the drawn metal of each net to the substrate (on gnd) and between nets, from the nominal area, edge and sidewall values of the kit's Magic extraction rules. That is 19.7 fF from rfin to gnd, 10.3 fF from rfin to vdd and 41.5 fF from vdd to gnd, 71.4 fF in all against the 54.6 fF that Magic finds, and almost all of it is the PCell's own combs and rings. `signoff run signoff/rf_esd.toml` ends SIGNOFF PASS, with zero DRC errors in the kit's deck, an LVS match of 2 devices and 3 ports in the kit's deck, and its esd_cap row met at the five corners. `make rules` also runs layout/rules.py on its GDS.

## Abstracts

layout/lef.py writes a LEF abstract of each drawn cell from its GDS, build/lef/lna_core.lef and build/lef/rf_esd.lef, and `make gds` runs it. It takes the ports and their order from the cell's subcircuit, so the emitter nets that are labelled inside lna_core for LVS do not become pins. Metal is taken as the kit's LVS deck takes it (drawn with fill, less slits). The merged piece of metal under each port's label becomes its PIN, and every other piece becomes an OBS, so every shape lies under exactly one of them. The coordinates stay in the GDS's frame, with an ORIGIN that puts the bounding box at zero. The lef check of `signoff run` passes on both cells, and tests/test_lef.py checks the writer on small drawn cases and on bad inputs.

## Cost of the layout

The extraction (`signoff extract signoff/lna_core.toml lna_core`, the netlist that the benches simulate) puts 102 fF of wiring on base, 91 fF on emit, 66 fF on coll and 84 fF on the middle node, with 13 to 14 fF on each unit's emitter net between its ballast and the unit. The widened bars and their straps beside the emitter strips add 50 fF from base to emit, so Cex was drawn at 0.46 pF to keep the 0.5 pF that the match and IIP3 were sized with. With the ESD cell at the pad Cex is drawn at 0.36 pF, about 0.41 pF with the straps (doc/notes/esd.md). The 26 fF from coll to gnd and 17 fF from coll to Q2's four emitter nets tune the tank low, and the tap (C1 0.49 pF, C2 0.52 pF) is sized with them.

The gain step adds to coll 5.8 fF to gdump and 5.9 fF to gq2, from the base straps and lanes beside Q2's collector straps, and 4.5 fF to vtank. S21 peaks at 5.04 GHz at tt (doc/notes/s22-stretch.md). en_v runs over the mid bar rather than beside the coll bus, which took coll from 67.7 to 65.5 fF and S22 at slow_hot from -10.20 to -10.44 dB on the core before the ballasts.

With the ESD cell and the input centred again, the worst NF is 2.38 dB and the least S21 14.72 dB, both at slow_hot, and S22 reads -10.49 dB at slow_hot against its stretch limit of -10 dB (`signoff run signoff/lna.toml`). On the core before the ESD cell the worst NF was 2.54 dB and the least S21 14.83 dB. The ballasts and the wider column took S21 at slow_hot from 15.38 to 14.83 dB and the NF there from 2.47 to 2.54 dB, against the 0.45 to 0.6 dB of S21 and 0.03 to 0.05 dB of NF that the ballasts cost on the schematic (doc/notes/modes.md). Before the gain step the NF at slow_hot was 2.44 dB, 0.09 dB over the core of commit f250fde (2.35 dB), about 0.02 dB of it from the tank shunt and the rest from the lower Rfeed (doc/notes/base-feed.md).
