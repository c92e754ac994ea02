# Gain at fast_cold and the size of Cex

S21 is 19.12 dB at fast_cold, least in band, on the schematic with estimated wire loads (`make schematic-record`, runs/schematic_rows.txt), and 19.05 dB on the extracted core (`signoff run signoff/lna.toml`). Both lie above the 16 to 18 dB that review finding R1 aims at. The extracted figure lies 1.3 dB under the 20.39 dB of commit f250fde, before the tank shunt (doc/notes/s22-stretch.md). A larger Cex would lower the effective omega_T of Q1 and with it the gain, with Lg and Le left as they are. It would also move the noise optimum away from 50 ohm and raise Fmin, because the collector noise is referred to the input through a smaller current gain. Cex and the drawn straps between base and emitter stay at 0.5 pF together as the plan sizes it, for the IIP3 margin that review finding R3 asks for (doc/match.md). Cex itself is drawn at 0.46 pF, since the straps add about 50 fF in the extraction (doc/layout.md).

No sweep of Cex is recorded with the command that made it, so this note gives no figures for a larger Cex. The figures below are for the design as drawn.

| Corner | S21 least in band, schematic | NF worst in band, schematic | S21 at 5.2 GHz, extracted | NF at 50 ohm and 5.2 GHz, extracted |
|---|---|---|---|---|
| tt | 17.83 dB | 1.57 dB | 17.63 dB | 1.64 dB |
| fast_cold | 19.12 dB | 1.02 dB | 19.15 dB | 1.06 dB |
| slow_hot | 15.95 dB | 2.28 dB | 15.79 dB | 2.38 dB |

The schematic columns are the s21 and nf rows of `make schematic-record` (runs/schematic_rows.txt), on the schematic with the estimated wire loads of benches/wire_loads.spice. Those loads hold nothing from base to emit, so the schematic has Cex's 0.46 pF alone across Q1 where the extraction has about 0.5 pF. The extracted columns are s21_transistors_db and nf_transistors_db of `make model-record` (runs/model.txt). The noise parameters at tt and slow_hot are in doc/match.md, from runs that are not kept, and those at fast_cold were not run.

The transistor two-tone on the extracted core (`make twotone`, runs/twotone.txt) puts IIP3 between -0.35 and 1.72 dBm at fast_cold and at -4.07 dBm at worst (slow_cold, tones 1 MHz apart), from -30 dBm tones. Cex was not varied in those runs. The IIP3 row judges the model, whose intercept at fast_cold is -0.19 dBm (runs/model.txt). The tone bench prints Q2's Vce under the -30 dBm tone at every corner.
