# S22 and its stretch limit

S22 misses its stretch limit of -10 dB on the schematic at the slow corners. `make schematic-record` (runs/schematic_rows.txt), on the schematic with the estimated wire loads of benches/wire_loads.spice, gives S22 of -8.57 dB at slow_hot and -9.01 dB at slow_cold, and meets the limit at tt (-13.31 dB), fast_cold (-10.23 dB) and fast_hot (-10.67 dB). The row gates nothing.

The cause is the partial tap. C1 and C2 present the 50 ohm port to the collector as about 320 ohm, while the tank's own loss resistance is about 520 ohm (both estimates in doc/match.md), so the output is not matched by design. At the slow corners the wcs capacitors pull the tank low, so the band edge at 5.3 GHz sees the mismatch grow. Where S21 peaks in those runs is not recorded.

A full tap to the tank would match the output, but it raises the collector swing, which is what review finding R1 warns against. For the same output power the swing goes with the square root of the resistance that the tap presents, so 520 ohm in place of 320 ohm raises it by about 27% (an estimate).

## On the extracted core

With the drawn core, `signoff run signoff/lna.toml` gives S22 of -13.58 dB at tt, -10.31 dB at slow_cold, -9.80 dB at slow_hot, -8.66 dB at fast_cold and -8.99 dB at fast_hot, all on the extraction. The misses move from the slow corners to the fast ones because the estimated wire load of 30 fF on coll was too large. Magic's extraction puts 15 fF from coll to gnd, with a further 8 fF to mid and cbase (read from the run's cells.spice at tt, not kept in runs/). In the sp.s2p of the same bench, S21 peaks at 5.18 GHz at tt, 5.43 GHz at fast_cold and 4.96 GHz at slow_hot, so at the bcs corners the tank sits above the band and the lower band edge sees the mismatch grow. These peak frequencies are not kept in runs/ either.

The design holds no change towards the limit yet. A resistive load in parallel with Ld would allow a matched tap at a lower swing, at the cost of gain, and would change the lc_load block that the plan describes.
