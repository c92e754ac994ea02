# Single-tone sweep and compression

The tone bench holds the gain of a -30 dBm tone at every corner. To show how far above that level the amplifier stays linear, and what the collector, the junctions and the supply current do on the way, the same tone is swept from -40 to 0 dBm in 2 dB steps at the five corners. The datasheet's absolute maximum rating for RF input power is read from this record.

## Bench

benches/tone_sweep.sp keeps the fixture of the tone bench and runs each step for 200 ns from the DC operating point. A strong tone rectifies in Q1's base and moves the bias with the feed and the mirror node for about 100 ns. In a scratch copy of the tone bench on the schematic, before the core was drawn, driven at -10 dBm for 300 ns at fast_cold, whose run is not recorded, the gain read at 12 ns was 0.08 dB above the value that it held from 150 ns on. benches/post_tone_sweep.py fits the fundamental with four harmonics over the last 10 cycles of each step, and fails if the drive misses its level by more than 0.01 dB or if the gain moved by more than 0.02 dB over the last 20 ns. ovafront.compression reads the 1 dB points from the gain at -40 dBm.

Every step also gives these figures over the same 10 cycles:

| Column | Figure |
|---|---|
| q2_vce_min_v, q2_vce_max_v | lowest and highest Vce of Q2, coll to the middle node |
| q1_vce_max_v | highest Vce of Q1, the middle node to emit |
| q2_base_ua | mean current into Q2's bases |
| q1_vbe_rev_v | highest voltage of emit above Q1's base, negative while the junction never reverses |
| q2_vbe_rev_v | highest voltage of the middle node above cbase |
| core_ma | mean current into the core's vdd pin, through a 0 V meter, the reference current not included |

The extraction renumbers its devices, so no device current can be probed in it. The bench holds a twin of Rcb (rppd, 2 by 7.5 um) whose ends copy vtank and cbase through two unity-gain sources, so its current is Rcb's at the corner's own sheet resistance and temperature. Ccb carries no mean current once the step has settled, so the twin's mean over whole cycles is the current into Q2's bases. The post script checks the twin's size against the rppd between vtank and cbase in the run's netlist, and fails on a difference or if the mean moved by more than 0.2 uA over the last 20 ns. tests/test_post_tone_sweep.py runs the deck's twin lines in the kit against Rcb itself, with cbase 10 mV under and over vtank.

`make tone-sweep` runs `signoff sim benches/tone_sweep.toml tone_sweep --corner CORNER --samples 0 -j 1` at the five corners, JOBS at a time (two unless the command line sets it) and each on one thread, keeps each run's exit status, and writes runs/tone_sweep.txt only when every status is 0. It then rewrites the datasheet's absolute maximum table from the new record. A corner takes 10 to 30 minutes. Every figure below is from the extracted core, as the record's header says, unless a line names the schematic or an earlier commit.

## Results

| Corner | Gain at -40 dBm | Input P1dB | Output P1dB | Q2 Vce passes 1.4 V from |
|---|---|---|---|---|
| tt | 17.63 dB | -14.77 dBm | 1.86 dBm | -18 dBm (1.427 V) |
| slow_cold | 17.96 dB | -15.11 dBm | 1.85 dBm | -18 dBm (1.492 V) |
| slow_hot | 15.79 dB | -14.24 dBm | 0.54 dBm | -14 dBm (1.477 V) |
| fast_cold | 19.15 dB | -15.01 dBm | 3.13 dBm | -20 dBm (1.491 V) |
| fast_hot | 17.34 dB | -14.03 dBm | 2.31 dBm | -16 dBm (1.553 V) |

At -10 dBm, the level of a strong blocker:

| Corner | Q2 highest Vce | Q2 base current | Q1 highest Vce | Core current | Gain |
|---|---|---|---|---|---|
| tt | 2.255 V | 257.0 uA | 0.526 V | 7.15 mA | 14.93 dB |
| slow_cold | 2.122 V | 171.6 uA | 0.371 V | 6.58 mA | 14.53 dB |
| slow_hot | 1.832 V | 174.1 uA | 0.475 V | 5.86 mA | 13.19 dB |
| fast_cold | 2.570 V | 258.9 uA | 0.681 V | 8.76 mA | 15.90 dB |
| fast_hot | 2.387 V | 340.9 uA | 0.695 V | 7.76 mA | 15.21 dB |

At -30 dBm and tt the sweep gives 17.62 dB with Q2 between 0.587 and 0.935 V, and the tone bench gives 17.62 dB on the same extraction (function_typical of `signoff run signoff/lna.toml`). The tone bench's Vce figures on the core as built are not kept in runs/.

The gain stays within 0.2 dB of its small-signal value up to -20 dBm and then falls quickly. That is where the lowest Vce of Q2 over a cycle drops from 0.52 to 0.65 V at -30 dBm to 0.13 to 0.30 V at -20 dBm, and to 0.03 to 0.09 V from -16 dBm on. Q2 saturates at the bottom of the collector swing, which points to the output, not Q1's exponential, as what sets the compression point. The output power levels off at 4.3 (slow_hot) to 7.8 dBm (fast_cold) at 0 dBm. The transistor two-tone reads IIP3 from products at -30 dBm per tone, well below this saturation, and puts it at -4.07 dBm at worst on the extraction (doc/notes/twotone.md).

## Junctions and supply current

On the other half of the cycle Q2's highest Vce passes 1.4 V, the kit's least BVCEO, from -20 dBm at fast_cold to -14 dBm at slow_hot, and reaches 2.08 to 3.07 V as the output levels off. It stays under the kit's least BVCBO (3.8 V) at every step. Q1's highest Vce stays at or under 0.926 V (fast_hot, -18 dBm), since the middle node follows Q2's base. Neither base-emitter junction ever reverses: emit stays at least 0.161 V under Q1's base (fast_hot, 0 dBm) and the middle node at least 0.389 V under cbase (fast_cold, 0 dBm).

Q2's mean base current stays within 5% of its value at -40 dBm up to -22 dBm, following the core current. At fast_cold it rises by 1.6% between -22 and -20 dBm while the core current rises by 3.7% and Q2's peak Vce goes from 1.353 to 1.491 V. It never falls, so the record shows no avalanche that it can tell apart from the bias moving with the drive. From -18 dBm the forward current of Q2's base-collector junction at the bottom of the swing dominates the mean, which rises to 227 to 637 uA at 0 dBm and would hide any avalanche at the top. The mean never turns negative, so Rcb never carries a net reverse current, but the mean cannot show whether Q2 survives peaks above BVCEO. The datasheet therefore holds Q2 to BVCEO.

The core current rises with the drive, as Q1 rectifies the tone. It passes the 6.7 mA to which the wiring is sized from -14 dBm at fast_cold (6.84 mA), -12 dBm at fast_hot (6.90 mA) and -10 dBm at tt (7.15 mA), and reaches 12.2 mA at fast_cold at -2 dBm. At the slow corners it stays at or under 6.58 mA. The drawn wiring has since been sized for 9.0 mA into the core and 2.5 mA a unit (doc/layout.md).

The sweep was not run at the crossings.

## History

On the schematic with estimated wire loads, before the core was drawn, the same sweep to -10 dBm gave input P1dB of -16.92, -17.05 and -16.46 dBm at tt, fast_cold and fast_hot (runs/tone_sweep.txt as of commit b9bda8a). The first drawn core gave -16.58, -16.39 and -15.79 dBm (runs/tone_sweep.txt as of commit 76892db). The core redrawn to its wiring budget, before the tank shunt and the 3.05 kohm feed, gave -16.84, -16.64, -15.81, -17.20 and -16.63 dBm at the five corners, with Q2's Vce passing 1.4 V from -22 dBm at fast_cold (runs/tone_sweep.txt as of commit 149c9af, on the circuit of commit f250fde). With the tank shunt the gain is 0.7 to 1.4 dB lower and the collector swing at -30 dBm 12 to 17% smaller (doc/notes/s22-stretch.md), and the compression points of the core as built lie 1.5 to 2.6 dB above those figures.
