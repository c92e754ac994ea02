# ngspice stops on a measure of S-parameters

On the first sp bench at tt, a `meas sp` line after the `sp` analysis made ngspice 45 stop with a segmentation fault and no message. Removing the lines of the deck one at a time isolated that line. The deck that crashed is not kept.

The crash has not come back. In a scratch copy of the project, three forms of the measure in benches/sp.sp ran with `signoff sim signoff/lna.toml sp --corner tt --samples 0` (ngspice 45) and each printed a value: `meas sp` with `find vdb(s_2_1) at=5.2e9`, `meas sp` with `max vdb(s_2_1) from=5.1e9 to=5.3e9`, and a `.meas sp` line outside .control. Those runs are not recorded.

The sp bench still measures nothing in ngspice. It writes the S-parameters with `wrs2p`, which needs `.csparam Rbase=50` in the deck, and benches/post_sp.py takes the band figures, Rollett K and |Delta| from the Touchstone file.
