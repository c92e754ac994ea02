# Output tank tuned low in the first cut

The first cut of lc_load (C1 0.60 pF, C2 0.73 pF, Ld 2 nH) put the S21 peak at 4.88 GHz at tt, and the worst in-band S22 was -7.7 dB. The hand estimate had left out the collector capacitance of the four Q2 units with their substrate network, and the 30 fF wire load on coll.

Both tap capacitors were made about 15% smaller with their ratio kept, so C1 is now 0.51 pF and C2 0.62 pF. The peak moved to 5.11 GHz at tt, S21 at 5.2 GHz rose from 18.4 to 18.8 dB, and the worst in-band S22 at tt improved from -7.7 to -13.3 dB.

Every figure is from the schematic at tt, from `signoff sim signoff/lna.toml sp --corner tt --samples 0` (0.1 to 15 GHz, 1490 points, Touchstone written by wrs2p). The first cut was run in a copy of the project at commit f0d90a6 (`git archive f0d90a6`), the parent of the lc_load change, whose circuits differ from this commit only in lc_load and in the drawn size of Rf (4.4 against 4.35 ohm). The present tank was run in this commit. The worst S22 is s22_max_db of each run, and the peak and S21 at 5.2 GHz are read from its sp.s2p.
