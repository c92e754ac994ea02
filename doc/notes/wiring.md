# Drawn wiring against its resistance and current budgets

The first drawn core was wired for connectivity only. Its base feed ran through single Via1 cuts, 0.24 um Metal1 stubs and a 2 by 2 via stack, its supply path climbed from Metal1 to TopMetal1 through two 2 by 2 stacks, and its collector current crossed 2 by 2 stacks at three times the kit's current a cut. Magic's extraction holds capacitance only, so no signed-off figure saw any of it. The core was redrawn to the budgets of doc/layout.md, with every path's resistance and current density added up by layout/lna_core.py from the shapes that it draws.

## Failures on the way

- Via arrays drawn at the minimum space of 0.22 um in both directions failed V1.b1 to V4.b1 (4,876 Via1 errors among others), since the kit's deck wants 0.29 um in one direction in an array of more than three rows and columns. Arrays of that size now keep 0.29 um between columns (tests/test_layout.py checks the pitch).
- Ten V1.b errors (0.22 um) sat in small arrays whose cuts were snapped to the 5 nm grid one by one, which can leave a gap of 0.215 um. The array's corner is now snapped once and the cuts step from it, and the errors are gone.
- LVS found Cex's plates on nets of their own. Its straps to the emitter sheet and the base bus had not been drawn.
- Rcb's TopMetal1 landed 1.18 um from the widened cbase drop (TM1.b, 1.64 um). Rcb moved 1.8 um right.
- With the straps widened beside the emitter strips, the extraction put 50 fF from base to emit, against 9 fF before. S21 fell by 0.3 dB and the NF rose by 0.1 dB at tt (1.68 dB). Cex was cut from 0.5 to 0.46 pF so that the two together keep the 0.5 pF that the match was sized with, and the NF at tt went back to 1.59 dB (`signoff sim signoff/lna.toml noise --corner tt --samples 0`, on the circuit of commit f250fde).
- Metal3 on the middle node beside the cbase and coll straps added about 25 fF to each. The mid bar and Q2's emitter connection are Metal2 only, which costs 0.3 ohm of strap that no budget holds.
- The Cdc fault draws a 5 um Cdc, and Rfeed's strap, which ended on the plate, then floated and failed LVS instead of the s21 row. Rfeed's strap now runs to the base bus itself.
- Two fault builds at once failed inside the kit's PCell library, which writes its preprocessed modules to fixed names in the temporary folder and removes them. The layout script gives that load a temporary folder of its own.
- The lead selectors first named Q2 by its base net, which the cbase leads had moved, and matched Rf's ends in one order where Magic writes them in the other. Q2 is now named by its emitter on the middle node, and benches/leads.py takes a resistor's two ends in either order.

## Margin that the redraw cost

The planted fault no_bleed read 1.3037 V at fast_hot on the first drawn core, 3.7 mV over the 1.3 V row. On the redrawn core it read 1.2969 V (commit f250fde), and on the core as built, with the tank shunt and the 3.05 kohm feed, it reads 1.2940 V, so it is no longer caught (`signoff run signoff/lna.toml`, faults). The fault stays as it is, listed in signoff/pending as lna:faults:no_bleed, and the design is not changed to catch it. On the core with the gain step it read 1.596 V at fast_cold and was caught again. On the core with a ballast at every cascode unit it reads 1.194 V at fast_hot at most, so the pending row is back (doc/notes/ramp.md).
