# Output tank tuned low in the first cut

The first cut of lc_load (C1 0.60 pF, C2 0.73 pF, Ld 2 nH) tuned the tank below the band at tt. The estimate behind it left out the collector capacitance of the four Q2 units with their substrate network, and the 30 fF wire load on coll.

Both tap capacitors were made about 15% smaller with their ratio kept, so C1 became 0.51 pF and C2 0.62 pF. On the drawn core the straps load coll more than that estimate, and the tank sat low again at the slow corners, so the tap was chosen again round the tank shunt (C1 0.49 pF, C2 0.52 pF, doc/notes/s22-stretch.md). With the present tank, `make schematic-record` (runs/schematic_rows.txt) gives a worst in-band S22 of -16.28 dB and a least in-band S21 of 17.83 dB at tt, on the schematic with the estimated wire loads.

The first cut's sp runs were made on the schematic in a copy of the project at commit f0d90a6, the parent of the lc_load change (989150c), which changed lc_load alone. Rf was redrawn later from 40 um by 0.4 um to 46 um by 0.5 um, about 4.35 ohm in both. The first cut's runs are not recorded, and the command that they used now simulates the extraction, so this note gives no figures for the first cut.
