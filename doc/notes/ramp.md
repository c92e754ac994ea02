# Supply ramp and mirror start-up

The ramp bench (benches/ramp.sp) runs three 50 us transients of the whole amplifier in the bench fixture. The supply EMF ramps from 0 to vdd over 5 to 6 us. The reference current ramps with it, over 0 to 1 us (5 us before it), or over 25 to 26 us (20 us after it). Gear integration with a 10 ns step bound is used in every run. benches/post_ramp.py reads the three runs and prints the figures.

The reference source is metered on its own (vref), ahead of the fixture's 200 kohm and 0.2 pF, and each run writes that current beside the supply EMF. A source has arrived at the first time point where it reaches its final value, and it must hold that value to the end of the run. The post script checks the order of every run from these two arrivals, and fails if the reference does not end with, before or after the supply as the run says. Settling is the time until the core current stays within 1% of its mean over the last 5 us, counted from a different edge in each run:

| Figure | Run | Counted from |
|---|---|---|
| settle_us | reference with the supply | end of the supply ramp |
| settle_before_us | reference 5 us before the supply | end of the supply ramp |
| settle_after_us | reference 20 us after the supply | end of the reference ramp |

settle_us is judged by the settle row. No row bounds settle_before_us or settle_after_us, so signoff prints them and judges neither.

## Results

Every figure in the two tables below is from the schematic with estimated wire loads, printed by `signoff sim signoff/lna.toml ramp --corner CORNER --samples 0` with CORNER as in the row, one corner at a time. Every run reached 50 us (end_with_us, end_before_us and end_after_us).

| Corner | settle_us | settle_before_us | settle_after_us | power_mw | filter_drop_mv | Netlist |
|---|---|---|---|---|---|---|
| tt | 0.00064 | 0.0128 | 0.0143 | 7.79 | 21.6 | schematic |
| slow_cold | 0.00077 | 0.0207 | 0.0220 | 6.98 | 23.2 | schematic |
| slow_hot | 0.0056 | 0.0014 | 0.0139 | 6.74 | 21.8 | schematic |
| fast_cold | 0.00076 | 0.0283 | 0.0220 | 8.72 | 20.9 | schematic |
| fast_hot | 0.00077 | 0.0082 | 0.0100 | 8.72 | 20.2 | schematic |

| Corner | Q1 with / before / after (V) | Q2 with / before / after (V) | vce_peak_v | Netlist |
|---|---|---|---|---|
| tt | 0.666 / 0.666 / 0.833 | 0.771 / 0.771 / 0.762 | 0.833 | schematic |
| slow_cold | 0.445 / 0.445 / 0.600 | 0.842 / 0.841 / 0.833 | 0.842 | schematic |
| slow_hot | 0.554 / 0.554 / 0.763 | 0.735 / 0.736 / 0.726 | 0.763 | schematic |
| fast_cold | 0.764 / 0.764 / 0.893 | 0.826 / 0.824 / 0.818 | 0.893 | schematic |
| fast_hot | 0.884 / 0.884 / 1.053 | 0.703 / 0.703 / 0.695 | 1.053 | schematic |

On the extracted core (the GDS built by `make gds`, Magic's capacitance extraction) the same command gives:

| Corner | settle_us | settle_before_us | settle_after_us | power_mw | filter_drop_mv | vce_peak_v | Netlist |
|---|---|---|---|---|---|---|---|
| tt | 0.00070 | 0.0128 | 0.0142 | 7.79 | 21.6 | 0.833 | extracted |
| slow_cold | 0.00059 | 0.0208 | 0.0220 | 6.98 | 23.2 | 0.842 | extracted |
| slow_hot | 0.0056 | 0.0015 | 0.0140 | 6.74 | 21.8 | 0.763 | extracted |
| fast_cold | 0.00078 | 0.0287 | 0.0217 | 8.72 | 20.9 | 0.893 | extracted |
| fast_hot | 0.00053 | 0.0083 | 0.0096 | 8.72 | 20.2 | 1.053 | extracted |

The settling times are all under 30 ns. The core current settles within 6 ns of the supply's end when the reference comes with it, and takes 10 to 22 ns after a late reference. The reference arriving 20 us late is the worst order for Vce at every corner except slow_cold, where Q2 peaks while the supply rises.

With the 16 mismatch samples at tt, printed by `signoff sim -j 1 signoff/lna.toml ramp --corner tt` on the schematic, power_mw lies between 7.52 and 8.00 mW, the highest in sample 6. In the same run settle_after_us lies between 0.0139 and 0.0153 us.

## Mirror loop

Qref drives its own base through the 200 kohm compensation resistor, so the mirror node closes a loop. benches/mirror_loop.py breaks it where xrcomp leaves the mirror node and also steps the reference by 5% on the mirror as drawn. The record is runs/mirror_loop.txt, on the schematic with estimated wire loads. The phase margin is 69.5 degrees at fast_cold and 80 to 93 degrees elsewhere, the step shows no overshoot, and the core current settles to 1% of the step within 113 ns. With Cm's series rppd shorted the margin at fast_cold falls to 61 degrees. No size was changed.

## Self-heating

benches/selfheat_check.py runs the ramp bench at tt on two scratch copies of the schematic, one with selft=0 on every npn13G2. Every Vce figure moves by 1.3 mV or less (runs/selfheat_tt.txt), under the 5 mV threshold of the script. The cold corners did not stall, so self-heating stays on in the ramp bench.

## Problems met

- settle_us was refused as lacking its unit prefix (0.00064 us at tt). The figure is right. The bias follows the ramp, and only the charging current of Cf has to decay after it. By hand, Cf (13 units of 7.8 pF) draws about 0.15 mA while the supply rises 1.5 V in 1 us, which is 3% of the core current, and Rf Cf is 0.44 ns. The bench therefore lists settle_us in as_printed.
- The cold ramps were expected to stall in the self-heating network. They reached 50 us with gear at slow_cold and fast_cold (table above). Other integration settings have not been recorded.
- The fault tests/faults/no_bleed.patch is caught by a narrow margin. It was applied to a scratch copy of circuits, benches, signoff and ovafront, and `signoff sim signoff/lna.toml ramp --corner CORNER --samples 0` was run there at each corner on the schematic. Without the bleed, Q1 peaks at 1.3105 V at fast_hot 0.16 us after the ramp with the reference late, against the 1.3 V limit. The other corners stay under 1.3 V (1.158 V at fast_cold, 1.106 V at tt). In that run's ramp_after.dat, Q1 then holds 1.045 V and the core current is 0.10 mA at 20 us, because the fixture's 200 kohm across the reference source still feeds the mirror (about 5 uA, the core current over the mirror ratio of 20).
- On the extracted core, `signoff run signoff/lna.toml --only faults` plants the same patch, which also removes Rbl from layout/lna_core.py, rebuilds the GDS with `make gds` and reruns the ramp bench. The fault is caught by 3.7 mV, at 1.3037 V at fast_hot, while the other four corners stay under 1.3 V (the lowest peak is 0.860 V). The margin is thinner than on the schematic, and a change to the ramp fixture or to Q1's headroom can lose it, so the fault's figure is worth reading after every such change.
- The filter drop is 20.2 to 23.2 mV. Rf is 4.35 ohm at typical and only the core current, about 5 mA, passes it, which gives 21.8 mV by hand.
