# Drawn core

lna_core is drawn as one flat cell by layout/lna_core.py from the kit's PCells (library SG13_dev). Every device's model, w, l and Nx is read from circuits/*.spice, so a size or a planted fault in a schematic reaches the GDS. The script fails when a device is in one view and not the other. `make gds` writes build/gds/lna_core.gds, which is never committed. doc/plots/lna_core_layout.png is rendered from it by layout/plot.py (`make layout-plot`).

![lna_core](plots/lna_core_layout.png)

## Floorplan

- Q1's four units and Qref's two sit in one column of 7.6 um slots in the order dummy, Q1, Qref, Q1, Q1, Qref, Q1, dummy, so the mirror tracks Q1's temperature. Both dummies are ten-emitter units with every terminal on gnd, and they are in cascode.spice so that the two views hold the same devices.
- Each Q2 unit sits beside its Q1 unit. The mid strap runs from Q1's collector bar on Metal1 and Metal2 straight into Q2's emitter strip, about 7 um long, and a Metal4 bar joins the four straps and the bleed resistor.
- Q1's emitters go up to Metal3 plates that join on a vertical Metal3 bar (the emit port). Its length is about 40 um, because the extraction has capacitance only and no inductance.
- Terminal stubs leave Q1 and Qref to the left on Metal1 to the Metal2 buses of base, bref and iref, and leave Q2 to the right to the buses of cbase and coll.
- Cdc and Cex lie left of the column. The collector reaches C1 on TopMetal1, and the tap node rfout joins C1's bottom plate to C2's top plate on TopMetal1.
- The thirteen 7.8 pF units of the supply filter form a grid at a 76 um pitch to the right. Their top plates (vtank) are joined by TopMetal1 bridges and their bottom plates (gnd) by Metal5 bridges. Ccb sits above the column and the mirror's Cm below it.
- gnd is one net. Substrate ties (ptap1) run below, above and right of the transistor column, and a Metal5 strap joins them to the filter's bottom plates, Ccb and C2.

## Ports

Every port is labelled on metal in the top cell, in the schematic's order.

| Port | Layer | Net |
|---|---|---|
| rfin | TopMetal1 | Cdc's top plate |
| emit | Metal3 | Q1's emitter bar |
| coll | TopMetal1 | collector to C1 and the tank coil |
| vtank | TopMetal1 | filtered supply to the tank coil |
| rfout | TopMetal1 | C2's top plate |
| vdd | TopMetal1 | Rf's supply end |
| iref | TopMetal1 | Cm's top plate |
| gnd | Metal5 | ground and substrate |

## Checks

`signoff run signoff/lna_core.toml` gives zero DRC errors in the kit's deck, an LVS match and the extraction. The deck runs with its recommended rules (TM2.bR among them). Antenna rules were not run. Density rules run only on cells with density = true, and lna_core does not set it, so they were not run on the core either. The run's core_s21 row is met at the five corners, 16.48 dB at slow_hot being the least. The bounding box is 152,769 um2, most of it the filter's 101 pF. The planted fault tests/faults/feed_via_dropped.patch drops the via of Rfeed's base stub, and LVS reports the floating net.

The deck writes its wide-metal space rules (M1.e, M1.f, Mn.e, Mn.f) as a space between a metal and the wide part of the same metal, so it misses two wide lines too close to each other. On a small GDS, two 1 um Metal1 lines 0.20 um apart, two 12 um Metal1 lines 0.40 um apart and two 1 um Metal2 lines 0.22 um apart gave no error, while a 1 um line 0.20 um from a 0.2 um line gave M1.e. For LU.b the deck flags only an N+ area with no part within 20 um of a tie.

layout/rules.py measures both rules on the built GDS. It takes the space beside every wide shape, a wide neighbour included, and the distance from every point of an N+ area to the nearest tie. It prints the least margin of each rule and exits non-zero on a negative one, naming the rule, the space or distance found and where. `make test` runs it through `make rules`, so a negative margin fails CI. The pending row kit_wide_space records the deck's gap. On the built GDS `make rules` prints these least margins.

| Rule | Least space or distance | Margin |
|---|---|---|
| LU.b, nact_fet to a substrate tie | 2.10 um | 17.90 um |
| M1.e, beside Metal1 wider than 0.3 um | 0.400 um | 0.180 um |
| M2.e, beside Metal2 wider than 0.39 um | 2.000 um | 1.760 um |
| M5.e, beside Metal5 wider than 0.39 um | 0.670 um | 0.430 um |
| M5.f, beside Metal5 wider than 10 um | 2.300 um | 1.700 um |

No shape on Metal3 or Metal4 has a neighbour within 2.4 um, and no Metal1 to Metal4 shape is wider than 10 um. The core has no TopMetal2. The nact_fet strip that LU.b measures is the npn13G2 PCell's own, and its nearest tie is the unit's own ring.

## Cost of the layout

The extraction puts about 15 fF from coll to gnd, 41 fF on base and 18 fF on emit (read from the cells.spice of the sp run at tt), against the estimated 30, 20 and 30 fF of benches/wire_loads.spice. Against the schematic with its estimated wire loads (runs/schematic_rows.txt), the worst S21 is 16.48 dB against 16.32 dB and the worst NF 2.35 dB against 2.33 dB, both at slow_hot (README results). The extraction puts about half the estimated 30 fF on coll, which tunes the tank higher and moves the S22 misses from the slow to the fast corners (doc/notes/s22-stretch.md).
