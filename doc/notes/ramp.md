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

The schematic figures are from `make schematic-record` (runs/schematic_rows.txt), which runs the ramp bench on the schematic with the estimated wire loads of benches/wire_loads.spice at each corner and keeps the line of each row. The record holds the four figures that rows judge, so settle_before_us, settle_after_us and the Vce of each transistor in each order are not recorded on the schematic with wire loads (runs/selfheat_tt.txt gives the Vce figures at tt on the schematic without them, as it stood before the core was redrawn).

| Corner | settle_us | power_mw | filter_drop_mv | vce_peak_v | Netlist |
|---|---|---|---|---|---|
| tt | 0.00060 | 7.79 | 21.6 | 0.833 | schematic |
| slow_cold | 0.00064 | 6.98 | 23.2 | 0.843 | schematic |
| slow_hot | 0.00073 | 6.76 | 21.9 | 0.763 | schematic |
| fast_cold | 0.0011 | 8.71 | 20.9 | 0.893 | schematic |
| fast_hot | 0.00075 | 8.73 | 20.3 | 1.053 | schematic |

On the core as built (the GDS built by `make gds`, Magic's capacitance extraction) `signoff run signoff/lna.toml` gives the figures below from its ramp bench. The run judges power_mw at tt only, and `make supply-current` keeps the power at every corner (runs/supply_current.txt). The other figures are not kept in runs/, and settle_before_us and settle_after_us, which the run prints without judging, are not kept at the five corners.

| Corner | settle_us | power_mw | filter_drop_mv | vce_peak_v | Netlist |
|---|---|---|---|---|---|
| tt | 0.00097 | 7.79 | 21.6 | 0.833 | extracted |
| slow_cold | 0.00094 | 6.98 | 23.2 | 0.843 | extracted |
| slow_hot | 0.00058 | 6.76 | 21.9 | 0.763 | extracted |
| fast_cold | 0.0011 | 8.71 | 20.9 | 0.893 | extracted |
| fast_hot | 0.00065 | 8.73 | 20.3 | 1.053 | extracted |

benches/post_ramp.py fails a run that stops short of 50 us, so every run at the five corners reached 50 us on both netlists. On the extracted core the core current settles within 1.1 ns of the supply's end when the reference comes with it. At the ten crossings on the extracted core (runs/crossings.txt), settle_before_us lies between 0.9 and 13 ns and settle_after_us is at most 12 ns, the longest both at the fast_wcs cold cases. The reference arriving 20 us late gives the highest Vce in every case except slow_bcs_cold_low and fast_wcs_cold_low, both cold at 1.35 V, where Q2 peaks while the supply rises.

`make leads` runs the same bench with the path table's wiring resistance in series (runs/leads.txt). The filter drop rises by 1.3 mV at typical via resistance and by 1.6 mV at the highest, to 24.8 mV at most (slow_cold), and vce_peak and settle_us stay within 0.1 mV and 0.4 ns of the figures above.

With the 16 mismatch samples at tt on the schematic, `make schematic-record` puts power_mw between 7.04 and 8.12 mW, the highest in sample 11 (power_mismatch in runs/schematic_rows.txt). On the extracted core `signoff run signoff/lna.toml` puts it between 7.02 and 8.18 mW, the highest in sample 9.

## Mirror loop

Qref drives its own base through the 61 kohm compensation resistor Rcomp, so the mirror node closes a loop. benches/mirror_loop.py breaks it where xrcomp leaves the mirror node and also steps the reference by 5% on the mirror as drawn. The record is runs/mirror_loop.txt, on the schematic with estimated wire loads with Rfeed at 3.05 kohm and Rcomp at 61 kohm. The phase margin is 90.8 degrees at fast_cold and 93 to 99 degrees elsewhere, the step overshoots by 0.01% at most, and the core current settles to 1% of the step within 64 ns. With Cm's series rppd shorted the margin at fast_cold falls to 75.7 degrees. With Rcomp at 200 kohm the margin at fast_cold was 69.5 degrees (runs/mirror_loop.txt at commit 6c63e17, on the schematic as it then stood, with Cex of 0.5 pF and thirteen filter units).

## Self-heating

benches/selfheat_check.py runs the ramp bench at tt on two scratch copies of the schematic without wire loads, one with selft=0 on every npn13G2. Every Vce figure moves by 1.26 mV or less (runs/selfheat_tt.txt, on the schematic before the core was redrawn, not run again), under the 5 mV threshold of the script. The cold corners do not stall, so self-heating stays on in the ramp bench.

## Problems met

- signoff refused settle_us as lacking its unit prefix (0.00060 us at tt on the schematic, runs/schematic_rows.txt). The figure is right. The bias follows the ramp, and only the charging current of Cf has to decay after it. As an estimate, Cf (15 units of 6.35 pF, 95 pF) draws about 0.14 mA while the supply rises 1.5 V in 1 us, which is 3% of the core current, and Rf Cf is 0.41 ns. The bench therefore lists settle_us in as_printed.
- The cold ramps could stall in the self-heating network. With gear they reach 50 us at slow_cold and fast_cold and at the five cold crossings (runs/crossings.txt). No run with other integration settings is recorded.
- Without the bleed, Q1's Vce before a late reference is held down only by the current that the fixture's 200 kohm across the reference source feeds the mirror. The schematic runs of the fault tests/faults/no_bleed.patch are not recorded.
- On the extracted core, `signoff run signoff/lna.toml --only faults` plants the same patch, which also removes Rbl from layout/lna_core.py, rebuilds the GDS with `make gds` and reruns the ramp bench. On the first drawn core the fault was caught by 3.7 mV, at 1.3037 V at fast_hot. The core redrawn to its wiring budget read 1.2969 V there (commit f250fde), and the core as built reads 1.2940 V, 6.0 mV under the 1.3 V limit, so it is no longer caught and signoff/pending lists it as lna:faults:no_bleed. The design is not weakened to win the margin back.
- With the gain step, Rbl ends at its bleed switch, and the fault leaves that switch's drain on a node of its own. On the extracted core the fault then reads 1.596 V at fast_cold and 1.533 V at fast_hot, against 1.050 V at most with the bleed (fast_hot), and `signoff run signoff/lna.toml --only faults` catches it again, so signoff/pending no longer lists it.
- On the core that carries a 20 ohm ballast at every Q2 and dump unit, NMOS ties on the switched bases and the holder's gates at vdd, the fault is no longer caught. It reads 1.194 V at fast_hot and 0.978 V at fast_cold, against 1.054 V and 0.893 V with the bleed, and at most 1.194 V over the five corners (`signoff sim signoff/lna.toml ramp` at each corner on a copy with the patch applied), so signoff/pending lists lna:faults:no_bleed again. A ramp run with the reference network open is the case that would catch it, and the design is not changed to win the margin.
- The ramp bench then gained a fourth run, with the reference network disconnected (source at zero and the fixture's 200 kohm opened to 1 Tohm) and en high for the whole 50 us. With the bleed, Q1 reads 1.054 V at fast_hot there, the same as before the late reference. Without it, Q1 settles at 1.2116 V by 20 us and holds it to the end of the run, and the fault reads 1.2116 V at fast_hot, 0.979 V at fast_cold, 0.957 V at tt, 0.925 V at slow_hot and 0.873 V at slow_cold (`signoff sim signoff/lna.toml ramp --corner CORNER --samples 0 -j 1` on a copy with the patch applied). It is not caught. The standby holder, whose gates sit at vdd in every mode, sinks 0.2 to 0.7 uA from mid, so with Q1 off, Q2 follows cbase and mid settles a Vbe of that current below it. The core draws 0.98 uA into the vdd pin in that state at fast_hot. The holder does the bleed's job at the operating supplies, so the fault leaves every row met. Its margin shows in the supply rating instead, since the open run is now part of vce_peak in `make ratings`. The fault stays in as a listed miss, and the design is not changed to catch it.
- The filter drop is 20.3 to 23.2 mV on both netlists. Rf is 4.35 ohm at typical and only the core current, about 5 mA, passes it, which gives an estimate of 21.8 mV. The extraction holds no wiring resistance, and `make leads` adds that of the supply path (above).
