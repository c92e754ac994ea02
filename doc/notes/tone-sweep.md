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

`make tone-sweep` runs `signoff sim benches/tone_sweep.toml tone_sweep --corner CORNER --samples 0 -j 1` at the five corners, two at a time and each on one thread, keeps each run's exit status, and writes runs/tone_sweep.txt only when every status is 0. It then rewrites the datasheet's absolute maximum table from the new record. A corner takes 10 to 30 minutes. Every figure below is from the extracted core, as the record's header says, unless a line names the schematic or the first drawn core.

## Results

| Corner | Gain at -40 dBm | Input P1dB | Output P1dB | Q2 Vce passes 1.4 V from |
|---|---|---|---|---|
| tt | 18.72 dB | -16.84 dBm | 0.87 dBm | -18 dBm (1.522 V) |
| slow_cold | 18.72 dB | -16.64 dBm | 1.07 dBm | -20 dBm (1.436 V) |
| slow_hot | 16.49 dB | -15.81 dBm | -0.32 dBm | -16 dBm (1.404 V) |
| fast_cold | 20.50 dB | -17.20 dBm | 2.30 dBm | -22 dBm (1.465 V) |
| fast_hot | 18.68 dB | -16.63 dBm | 1.06 dBm | -18 dBm (1.500 V) |

At -10 dBm, the level of a strong blocker:

| Corner | Q2 highest Vce | Q2 base current | Q1 highest Vce | Core current | Gain |
|---|---|---|---|---|---|
| tt | 2.242 V | 264.5 uA | 0.537 V | 6.24 mA | 14.66 dB |
| slow_cold | 2.091 V | 170.8 uA | 0.386 V | 5.80 mA | 14.10 dB |
| slow_hot | 1.824 V | 176.9 uA | 0.485 V | 5.22 mA | 12.86 dB |
| fast_cold | 2.601 V | 277.6 uA | 0.697 V | 7.99 mA | 15.82 dB |
| fast_hot | 2.462 V | 382.5 uA | 0.682 V | 6.96 mA | 15.31 dB |

At -30 dBm and tt the sweep gives 18.70 dB with Q2 between 0.555 and 0.967 V, against 18.71 dB from the tone bench on the same extraction (function_typical of `signoff run signoff/lna.toml`). The tone bench's Vce figures on the redrawn core are not kept in runs/.

The gain stays within 0.3 dB of its small-signal value up to -20 dBm and then falls quickly. That is where the lowest Vce of Q2 over a cycle drops from 0.49 to 0.63 V at -30 dBm to 0.05 to 0.25 V at -20 dBm, and to 0.02 to 0.07 V from -16 dBm on. Q2 saturates at the bottom of the collector swing, which points to the output, not Q1's exponential, as what sets the compression point. The output power levels off at 3.6 (slow_hot) to 7.6 dBm (fast_cold) at 0 dBm. The transistor two-tone reads IIP3 from products at -30 dBm per tone, well below this saturation, and puts it at -6.05 dBm at worst on the extraction (doc/notes/twotone.md).

## Junctions and supply current

On the other half of the cycle Q2's highest Vce passes 1.4 V, the kit's least BVCEO, from -22 dBm at fast_cold to -16 dBm at slow_hot, and reaches 1.98 to 2.98 V as the output levels off. It stays under the kit's least BVCBO (3.8 V) at every step. Q1's highest Vce stays at or under 0.925 V (fast_cold, 0 dBm), since the middle node follows Q2's base. Neither base-emitter junction ever reverses: emit stays at least 0.088 V under Q1's base (fast_hot, 0 dBm) and the middle node at least 0.397 V under cbase.

Q2's mean base current stays within 5% of its value at -40 dBm up to -22 dBm, following the core current. At fast_cold, between -24 and -22 dBm, it falls from 1.832 to 1.818 uA while the core current rises by 1.8% and Q2's peak Vce goes from 1.333 to 1.465 V. That shortfall is avalanche at the peaks taking current out of the base. From -20 dBm the forward current of Q2's base-collector junction at the bottom of the swing dominates the mean, which rises to 200 to 630 uA at 0 dBm and hides any avalanche at the top. The mean never turns negative, so Rcb never carries a net reverse current, but the mean cannot show whether Q2 survives peaks above BVCEO. The datasheet therefore holds Q2 to BVCEO.

The core current rises with the drive, as Q1 rectifies the tone. It passes the 6.7 mA to which the wiring is sized from -12 dBm at fast_cold (7.04 mA) and at -10 dBm at fast_hot (6.96 mA), and reaches 10.7 mA at fast_cold at 0 dBm. At the other corners it stays at or under 6.63 mA.

The sweep was not run at the crossings.

## History

On the schematic with estimated wire loads, before the core was drawn, the same sweep to -10 dBm gave input P1dB of -16.92, -17.05 and -16.46 dBm at tt, fast_cold and fast_hot (runs/tone_sweep.txt as of commit b9bda8a). The first drawn core gave -16.58, -16.39 and -15.79 dBm (runs/tone_sweep.txt as of commit 76892db). The redrawn core lies within 0.2 dB of the schematic figures and 0.3 to 0.8 dB under those of the first drawn core. The sweep of the redrawn core to -10 dBm at three corners (runs/tone_sweep.txt as of commit f250fde) gave the same compression points at tt, fast_cold and fast_hot as the present one, which adds the core current meter and the twin of Rcb to the bench.
