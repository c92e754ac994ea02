# S22 and its stretch limit

S22 misses its stretch limit of -10 dB at the slow corners and meets it at tt and the fast ones, on both the schematic and the redrawn core. The row gates nothing, and signoff/pending carries it as s22_stretch.

The cause is the partial tap. C1 and C2 present the 50 ohm port to the collector as about 320 ohm, while the tank's own loss resistance is about 520 ohm (both estimates in doc/match.md), so the output is not matched by design. Wherever the tank sits off the band centre, the band edge on the far side sees the mismatch grow. A full tap to the tank would match the output, but it raises the collector swing, which is what review finding R1 warns against. For the same output power the swing goes with the square root of the resistance that the tap presents, so 520 ohm in place of 320 ohm raises it by about 27% (an estimate).

## On the extracted core

| Corner | S22, redrawn core | S22 with the wiring resistance, typical vias | S22, schematic |
|---|---|---|---|
| tt | -11.36 dB | -11.52 dB | -13.34 dB |
| slow_cold | -7.87 dB, missed | -7.90 dB, missed | -9.02 dB, missed |
| slow_hot | -7.42 dB, missed | -7.46 dB, missed | -8.58 dB, missed |
| fast_cold | -11.69 dB | -12.29 dB | -10.23 dB |
| fast_hot | -12.11 dB | -12.76 dB | -10.67 dB |

The first column is the s22 row of `signoff run signoff/lna.toml` on Magic's capacitance extraction of the redrawn core. The second is `make leads` (runs/leads.txt), the same extraction with the path table's wiring resistance at typical via resistance. The third is `make schematic-record` (runs/schematic_rows.txt), on the schematic with the estimated wire loads of benches/wire_loads.spice, which put 30 fF on coll.

The drawn straps load coll. The extraction at tt puts 59 fF of wiring on coll, 28 fF of it to gnd and 17 fF to the middle node (doc/layout.md, Cost of the layout), and that tunes the tank low. At the slow corners the wcs capacitors pull it lower still, so the upper band edge sees the mismatch grow. The ten crossings follow the same pattern, with every case on wcs capacitors missing and every case on bcs capacitors meeting (runs/crossings.txt, doc/notes/crossings.md). Where S21 peaks on the redrawn core is not recorded.

The first drawn core missed the other way. There `signoff run signoff/lna.toml` gave S22 of -13.58 dB at tt, -10.31 dB at slow_cold, -9.80 dB at slow_hot, -8.66 dB at fast_cold and -8.99 dB at fast_hot, as the pending row of commit 76892db records for the three misses. Its extraction put 15 fF from coll to gnd and 8 fF to mid and cbase, less than the schematic's estimate, so the tank sat above the band at the bcs corners. Those figures were read from that run and are not kept in runs/.

The design holds no change towards the limit yet. A resistive load in parallel with Ld would allow a matched tap at a lower swing, at the cost of gain, and would change the lc_load block that the plan describes.
