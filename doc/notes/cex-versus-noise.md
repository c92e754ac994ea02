# Larger Cex to lower the gain costs too much noise

The first cut gives 20.3 dB of S21 at fast_cold, above the 16 to 18 dB that review finding R1 aims at. We tried to bring it down with a larger Cex, which lowers the effective omega_T of Q1, with Lg and Le left as they were. All figures are from the schematic, in ngspice decks with the fixtures of benches/sp.sp and benches/noise.sp.

| Cex | Corner | S21 at 5.2 GHz | NF, worst in band | Fmin | Zopt at the pin |
|---|---|---|---|---|---|
| 0.50 pF | tt | 18.8 dB | 1.63 dB | 1.58 dB | 43.5 - j3.1 ohm |
| 0.50 pF | fast_cold | 20.5 dB | 1.00 dB | 0.98 dB | 53.6 + j2.3 ohm |
| 0.50 pF | slow_hot | 16.6 dB | 2.46 dB | 2.29 dB | 36.3 - j7.9 ohm |
| 0.75 pF | fast_cold | 19.3 dB | 1.38 dB | 1.30 dB | 40.3 - j9.3 ohm |
| 0.75 pF | slow_hot | 15.0 dB | 3.52 dB | 2.94 dB | 27.3 - j17.3 ohm |
| 0.90 pF | fast_cold | 18.6 dB | 1.67 dB | 1.49 dB | 35.2 - j13.9 ohm |
| 0.90 pF | slow_hot | 14.1 dB | 4.21 dB | 3.32 dB | 24.0 - j21.1 ohm |

Each 0.1 pF of Cex took about 0.5 dB of S21 at fast_cold but added 0.4 to 0.5 dB of NF at slow_hot, and 0.9 pF missed the 4.0 dB limit there. Fmin rises with Cex as well as the optimum moving away from 50 ohm, because the collector noise is referred to the input through a smaller current gain.

A transistor two-tone at fast_cold with 0.5 pF (tones at 5.195 and 5.205 GHz, -36 and -30 dBm each, 250 ns of gear transient, IM3 read from the last 200 ns) gave an input intercept of -2.8 to -3.2 dBm, and -5.1 dBm at tt. The output swing that R1 feared does not limit the intercept at this gain, so we kept Cex at 0.5 pF as the plan sizes it. The tone bench prints Q2's Vce under the -30 dBm tone at every corner to keep watch on that case.
