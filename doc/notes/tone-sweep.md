# Single-tone sweep and compression

The tone bench holds the gain of a -30 dBm tone at every corner. To show how far above that level the amplifier stays linear, and what the collector and Q2 do on the way, the same tone is swept from -40 to -10 dBm in 2 dB steps at tt, fast_cold and fast_hot.

benches/tone_sweep.sp keeps the fixture of the tone bench and runs each step for 200 ns from the DC operating point. A strong tone rectifies in Q1's base and moves the bias with the feed and the mirror node for about 100 ns. In a scratch copy of the tone bench on the schematic, before the core was drawn, driven at -10 dBm for 300 ns at fast_cold, whose run is not recorded, the gain read at 12 ns was 0.08 dB above the value that it held from 150 ns on. benches/post_tone_sweep.py fits the fundamental with four harmonics over the last 10 cycles of each step, and fails if the drive misses its level by more than 0.01 dB or if the gain moved by more than 0.02 dB over the last 20 ns. ovafront.compression reads the 1 dB points from the gain at -40 dBm. `make tone-sweep` runs `signoff sim benches/tone_sweep.toml tone_sweep --corner CORNER --samples 0 -j 1` at the three corners and writes runs/tone_sweep.txt. Every figure below is from the extracted core as redrawn to its wiring budget, as the record's header says, unless a line names the schematic or the first drawn core.

## Results

| Corner | Gain at -40 dBm | Input P1dB | Output P1dB | Q2 Vce passes 1.3 V from |
|---|---|---|---|---|
| tt | 18.72 dB | -16.84 dBm | 0.87 dBm | -20 dBm (1.39 V) |
| fast_cold | 20.50 dB | -17.20 dBm | 2.30 dBm | -24 dBm (1.33 V) |
| fast_hot | 18.68 dB | -16.63 dBm | 1.06 dBm | -20 dBm (1.35 V) |

At -30 dBm and tt the sweep gives 18.70 dB with Q2 between 0.555 and 0.967 V, against 18.71 dB from the tone bench on the same extraction (function_typical of `signoff run signoff/lna.toml`). The tone bench's Vce figures on the redrawn core are not kept in runs/.

The gain stays within 0.3 dB of its small-signal value up to -20 dBm and then falls quickly. That is where the lowest Vce of Q2 over a cycle drops from about 0.5 V at -30 dBm to 0.05 to 0.13 V at -20 dBm, and to 0.03 to 0.05 V at -18 dBm. Q2 saturates at the bottom of the collector swing (coll_swing_mv of 666 to 840 mV at -20 dBm), which points to the output, not Q1's exponential, as what sets the compression point. The transistor two-tone reads IIP3 from products at -30 dBm per tone, well below this saturation, and puts it at -6.05 dBm at worst on the extraction (doc/notes/twotone.md).

On the other half of the cycle Q2's highest Vce passes 1.3 V from -24 to -20 dBm and reaches 2.24 to 2.60 V at -10 dBm. No row of the specification holds Vce under a strong tone, and no run or row covers what this does to Q2, whose base is held at RF ground by Ccb. The sweep was not run at the slow corners or at the crossings.

On the schematic with estimated wire loads, before the core was drawn, the same sweep gave input P1dB of -16.92, -17.05 and -16.46 dBm at tt, fast_cold and fast_hot (runs/tone_sweep.txt as of commit b9bda8a). The first drawn core gave -16.58, -16.39 and -15.79 dBm (runs/tone_sweep.txt as of commit 76892db). The redrawn core lies within 0.2 dB of the schematic figures and 0.3 to 0.8 dB under those of the first drawn core.
