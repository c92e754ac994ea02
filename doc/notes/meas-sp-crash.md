# ngspice stops on a measure of S-parameters

A `meas sp` line after an `sp` analysis makes ngspice 45 crash with a segmentation fault (exit 139) and no message. Found on the first sp bench at tt, by removing one line at a time.

The sp bench therefore measures nothing in ngspice. It writes the S-parameters with `wrs2p`, which needs `.csparam Rbase=50` in the deck, and benches/post_sp.py takes the band figures, Rollett K and |Delta| from the Touchstone file.
