# S22 misses its stretch limit at the slow corners

S22 reaches -8.57 dB at slow_hot and -9.01 dB at slow_cold against the stretch limit of -10 dB, and meets it at tt (-13.31 dB), fast_cold (-10.23 dB) and fast_hot (-10.67 dB). Each figure is s22_max_db from `signoff sim signoff/lna.toml sp --corner CORNER --samples 0` on the schematic. The row gates nothing.

The cause is the partial tap. C1 and C2 present the 50 ohm port to the collector as about 320 ohm, while the tank's own loss resistance is about 520 ohm (both by hand, doc/match.md), so the output is not matched by design. At the slow corners the wcs capacitors pull the tank low, and S21 peaks at 4.92 GHz at slow_cold and 4.90 GHz at slow_hot in the sp.s2p of the same runs. The band edge at 5.3 GHz then sees the mismatch grow, and the worst in-band S22 of both slow corners lies there.

A full tap to the tank would match the output, but it raises the collector swing, which is what review finding R1 warns against. For the same output power the swing goes with the square root of the resistance that the tap presents, so 520 ohm in place of 320 ohm raises it by about 27% (by hand).

## On the extracted core

With the drawn core, `signoff run signoff/lna.toml` gives S22 of -13.58 dB at tt, -10.31 dB at slow_cold, -9.80 dB at slow_hot, -8.66 dB at fast_cold and -8.99 dB at fast_hot, all on the extraction. The misses move from the slow corners to the fast ones because the estimated wire load of 30 fF on coll was too large. Magic's extraction puts 15 fF from coll to gnd, with a further 8 fF to mid and cbase (read from the run's cells.spice at tt). In the sp.s2p of the same bench, S21 peaks at 5.18 GHz at tt, 5.43 GHz at fast_cold and 4.96 GHz at slow_hot, so at the bcs corners the tank sits above the band and the lower band edge sees the mismatch grow.

No attempt at the limit has been made yet. A resistive load in parallel with Ld would allow a matched tap at a lower swing, at the cost of gain, and would change the lc_load block that the plan describes.
