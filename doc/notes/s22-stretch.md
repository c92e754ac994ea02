# S22 misses its stretch limit at the slow corners

S22 reaches -8.57 dB at slow_hot and -9.01 dB at slow_cold against the stretch limit of -10 dB, and meets it at tt (-13.3 dB) and at the fast corners (schematic, `signoff run signoff/lna.toml`). The row gates nothing.

The cause is the partial tap. C1 and C2 present the 50 ohm port to the collector as about 320 ohm, while the tank's own loss resistance is about 520 ohm, so the output is not matched by design. At the slow corners the wcs capacitors pull the tank to about 4.9 GHz, and the band edge at 5.3 GHz sees the mismatch grow. A full tap to the tank would match the output, but for the same gain it raises the collector swing by about a third, which is what review finding R1 warns against.

No attempt at the limit has been made yet. A resistive load in parallel with Ld would allow a matched tap at a lower swing, at the cost of gain, and would change the lc_load block that the plan describes.
