# Gain at fast_cold and the size of Cex

S21 is 20.49 dB at fast_cold, least in band, on the schematic with estimated wire loads (`make schematic-record`, runs/schematic_rows.txt), and 20.39 dB on the extracted core (`signoff run signoff/lna.toml`). Both lie above the 16 to 18 dB that review finding R1 aims at. A larger Cex would lower the effective omega_T of Q1 and with it the gain, with Lg and Le left as they are. It would also move the noise optimum away from 50 ohm and raise Fmin, because the collector noise is referred to the input through a smaller current gain. Cex and the drawn straps between base and emitter stay at 0.5 pF together as the plan sizes it, for the IIP3 margin that review finding R3 asks for (doc/match.md). Cex itself is drawn at 0.46 pF, since the straps add about 50 fF in the extraction (doc/layout.md).

No sweep of Cex is recorded with the command that made it, so this note gives no figures for a larger Cex. The figures below are for the design as drawn.

| Corner | S21 least in band, schematic | NF worst in band, schematic | S21 at 5.2 GHz, extracted | NF at 50 ohm and 5.2 GHz, extracted |
|---|---|---|---|---|
| tt | 18.90 dB | 1.48 dB | 18.72 dB | 1.56 dB |
| fast_cold | 20.49 dB | 0.93 dB | 20.50 dB | 0.98 dB |
| slow_hot | 16.60 dB | 2.19 dB | 16.50 dB | 2.30 dB |

The schematic columns are the s21 and nf rows of `make schematic-record` (runs/schematic_rows.txt), on the schematic with the estimated wire loads of benches/wire_loads.spice. Those loads hold nothing from base to emit, so the schematic has Cex's 0.46 pF alone across Q1 where the extraction has about 0.5 pF. The extracted columns are s21_transistors_db and nf_transistors_db of `make model-record` (runs/model.txt). The noise parameters at these corners are not recorded.

The transistor two-tone on the extracted core (`make twotone`, runs/twotone.txt) puts IIP3 between -3.75 and -1.07 dBm at fast_cold and at -6.05 dBm at worst (fast_hot, tones 10 MHz apart), from -30 dBm tones. Cex was not varied in those runs. The IIP3 row judges the model, whose intercept at fast_cold is -3.34 dBm (runs/model.txt). The tone bench prints Q2's Vce under the -30 dBm tone at every corner.
