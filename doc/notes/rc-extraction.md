# Resistance extraction of the drawn core

Sign-off extracts lna_core with parasitics = "c", so the drawn wiring adds capacitance and no resistance to every figure. Magic's resistance extraction was run once on the redrawn core of commit 6e51e66, before the tank shunt and the 3.05 kohm feed, through a copy of signoff/lna_core.toml in build/rc/lna_core.toml that differs only in parasitics = "rc", the name lna_core_rc and the absence of the fault (`signoff run build/rc/lna_core.toml -v`). The copy lives in build/ and is not kept.

## What it gave

- DRC and LVS passed as in the capacitance run, and pex wrote 686.2 fF and 177 resistors of wiring.
- signoff printed the note "Magic extracts no resistance in the wires to an npn13G2". Every npn13G2 terminal stays on the plain net (base, emit, coll, cbase, xcascode_mid), so the base feed, the emitter legs and the collector straps carry no resistance in that netlist.
- gnd was split into 123 pieces joined by resistors of up to 1.6e11 ohm, and seven small nets were tied to node 0 through 1e15 ohm. The ground that Ccb, C2 and the filter share is therefore not one conductor in that netlist.
- Where Magic did write a wire resistance it ran from a port label to the nearest device terminal: 0.25 ohm from the vdd label and 0.26 ohm from the vtank label to Rf, 0.60 ohm and more between pieces of coll on the way to C1, 0.23 ohm on rfout. The path table gives 0.15 and 0.13 ohm for the two supply paths, because it takes Rf's current as spread over the whole 46 um terminal, where Magic takes the terminal as one point.
- core_s21 at slow_hot fell from 16.17 dB (capacitance only, `signoff run signoff/lna_core.toml` at the same commit) to 15.78 dB, which follows the split ground more than the wiring. The trial was not run again on the core as built.

## What stands in

The resistance that matters here (base feed, emitter legs, collector path, supply path, the grounds of Ccb and C2) is exactly the part that Magic leaves out. It is judged by the path table that layout/lna_core.py writes beside the GDS, with its budgets and current densities gated by tests/test_layout.py, and by `make leads`, which puts each path's resistance in series at its node of the capacitance extraction (runs/leads.txt). signoff/pending carries the gap as the row wire_resistance.
