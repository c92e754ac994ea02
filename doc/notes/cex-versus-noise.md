# Gain at fast_cold and the size of Cex

S21 is 20.3 dB at fast_cold, least in band, above the 16 to 18 dB that review finding R1 aims at. A larger Cex would lower the effective omega_T of Q1 and with it the gain, with Lg and Le left as they are. It would also move the noise optimum away from 50 ohm and raise Fmin, because the collector noise is referred to the input through a smaller current gain. Cex stays at 0.5 pF as the plan sizes it, for the IIP3 margin that review finding R3 asks for (doc/match.md).

No sweep of Cex is recorded with the command that made it, so this note gives no figures for a larger Cex. The figures below are for the design's 0.5 pF, all from the schematic with estimated wire loads:

| Corner | S21 least in band | S21 at 5.2 GHz | NF worst in band | Fmin | Zopt at the pin |
|---|---|---|---|---|---|
| tt | 18.67 dB | 18.78 dB | 1.57 dB | 1.52 dB | 43.4 - j3.2 ohm |
| fast_cold | 20.30 dB | 20.47 dB | 0.98 dB | 0.96 dB | 53.5 + j2.2 ohm |
| slow_hot | 16.32 dB | 16.62 dB | 2.33 dB | 2.18 dB | 36.3 - j8.0 ohm |

Each figure comes from `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0` at the row's corner. S21 least in band is s21_min_db of the sp bench, and S21 at 5.2 GHz is read from the sp.s2p that the same run writes, interpolated between the two nearest points. NF is nf_max_db of the noise bench. Fmin and Zopt are fmin_db, zopt_real_ohm and zopt_imag_ohm of the noiseparams bench.

The transistor two-tone on the extracted core (`make twotone`, runs/twotone.txt) puts IIP3 between -3.52 and -0.60 dBm at fast_cold and at -5.90 dBm at worst (slow_hot, tones 1 MHz apart), from -30 dBm tones. Cex was not varied in those runs. The IIP3 row judges the model, which is not built yet. The tone bench prints Q2's Vce under the -30 dBm tone at every corner.
