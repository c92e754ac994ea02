# Output tank tuned low in the first cut

The first cut of lc_load (C1 0.60 pF, C2 0.73 pF, Ld 2 nH) put the S21 peak at 4.88 GHz at tt, and S22 rose to -7.8 dB at the band edge. The hand estimate had left out the collector capacitance of the four Q2 units (about 0.1 pF with the substrate network) and the 30 fF wire load on coll.

We scaled both tap capacitors by the square of 4.88 over 5.2 GHz and kept their ratio. C1 is now 0.51 pF and C2 0.62 pF. The peak moved to 5.11 GHz at tt, S21 rose from 18.4 to 18.8 dB at 5.2 GHz, and the worst in-band S22 at tt improved from -7.8 to -13.3 dB.

The figures come from the schematic at tt, in an ngspice deck with the fixture of benches/sp.sp (0.1 to 15 GHz, 1490 points, Touchstone written by wrs2p).
