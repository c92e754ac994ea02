# Single-tone sweep and compression

The tone bench holds the gain of a -30 dBm tone at every corner. To see how far above that level the amplifier stays linear, and what the collector and Q2 do on the way, we sweep the same tone from -40 to -10 dBm in 2 dB steps at tt, fast_cold and fast_hot.

benches/tone_sweep.sp keeps the fixture of the tone bench and runs each step for 200 ns from the DC operating point. A strong tone rectifies in Q1's base and moves the bias with the feed and the mirror node for about 100 ns. In a scratch copy of the tone bench driven at -10 dBm for 300 ns at fast_cold, the gain read at 12 ns was 0.08 dB above the value that it held from 150 ns on. benches/post_tone_sweep.py fits the fundamental with four harmonics over the last 10 cycles of each step, and fails if the drive misses its level by more than 0.01 dB or if the gain moved by more than 0.02 dB over the last 20 ns. ovafront.compression reads the 1 dB points from the gain at -40 dBm. `make tone-sweep` runs `signoff sim benches/tone_sweep.toml tone_sweep --corner CORNER --samples 0 -j 1` at the three corners and writes runs/tone_sweep.txt. Every figure below is from the schematic with estimated wire loads.

## Results

| Corner | Gain at -40 dBm | Input P1dB | Output P1dB | Q2 Vce passes 1.3 V from |
|---|---|---|---|---|
| tt | 18.78 dB | -16.92 dBm | 0.86 dBm | -20 dBm (1.41 V) |
| fast_cold | 20.47 dB | -17.05 dBm | 2.42 dBm | -24 dBm (1.34 V) |
| fast_hot | 18.65 dB | -16.46 dBm | 1.19 dBm | -20 dBm (1.36 V) |

At -30 dBm and tt the sweep agrees with the tone bench (`signoff sim signoff/lna.toml tone --corner tt --samples 0`, 18.77 dB and Q2 at 0.550 to 0.973 V) within 0.02 dB of gain and 1 mV of Vce.

The gain stays within 0.3 dB of its small-signal value up to -20 dBm and then falls quickly. That is where the lowest Vce of Q2 over a cycle drops from about 0.5 V at -30 dBm to 0.045 to 0.114 V, and to 0.030 to 0.047 V at -18 dBm. Q2 saturates at the bottom of the collector swing (0.68 to 0.85 V peak at -20 dBm), and we read this as the output, not Q1's exponential, setting the compression point. The input P1dB lies 14 dB below the two-tone intercept of about -3 dBm at fast_cold in the design review, against the 9.6 dB of a purely cubic curve, which fits the same reading.

On the other half of the cycle Q2's highest Vce passes 1.3 V from -24 to -20 dBm and reaches 2.36 to 2.81 V at -10 dBm. No row of the specification holds Vce under a strong tone, and we have not judged what this does to Q2, whose base is held at RF ground by Ccb. The sweep was not run at the slow corners or at the crossings.
