# Gain at fast_cold and the size of Cex

S21 is 20.30 dB at fast_cold, least in band, on the schematic with estimated wire loads (`make schematic-record`, runs/schematic_rows.txt), and 20.07 dB on the extracted core (`signoff run signoff/lna.toml`). Both lie above the 16 to 18 dB that review finding R1 aims at. A larger Cex would lower the effective omega_T of Q1 and with it the gain, with Lg and Le left as they are. It would also move the noise optimum away from 50 ohm and raise Fmin, because the collector noise is referred to the input through a smaller current gain. Cex stays at 0.5 pF as the plan sizes it, for the IIP3 margin that review finding R3 asks for (doc/match.md).

No sweep of Cex is recorded with the command that made it, so this note gives no figures for a larger Cex. The figures below are for the design's 0.5 pF.

| Corner | S21 least in band, schematic | NF worst in band, schematic | S21 at 5.2 GHz, extracted | NF at 50 ohm and 5.2 GHz, extracted |
|---|---|---|---|---|
| tt | 18.67 dB | 1.57 dB | 18.73 dB | 1.55 dB |
| fast_cold | 20.30 dB | 0.98 dB | 20.27 dB | 0.97 dB |
| slow_hot | 16.32 dB | 2.33 dB | 16.72 dB | 2.30 dB |

The schematic columns are the s21 and nf rows of `make schematic-record` (runs/schematic_rows.txt), on the schematic with the estimated wire loads of benches/wire_loads.spice. The extracted columns are s21_transistors_db and nf_transistors_db of `make model-record` (runs/model.txt). The noise parameters at these corners are not recorded.

The transistor two-tone on the extracted core (`make twotone`, runs/twotone.txt) puts IIP3 between -3.52 and -0.60 dBm at fast_cold and at -5.90 dBm at worst (slow_hot, tones 1 MHz apart), from -30 dBm tones. Cex was not varied in those runs. The IIP3 row judges the model, whose intercept at fast_cold is -2.97 dBm (runs/model.txt). The tone bench prints Q2's Vce under the -30 dBm tone at every corner.
