# Crossings outside the locked corners

The five locked corners move the transistors, the passives, the supply and the temperature together. The specification's ranges also allow the transistors and the passives to sit at opposite corners, and the fast corner to meet a low supply, so the whole amplifier is also run at ten such crossings. benches/crossings.toml includes signoff/lna.toml and adds the crossings as corners. `make crossings` runs `signoff sim benches/crossings.toml BENCH --corner CASE --samples 0 -j 1` for the sp, noise and ramp benches at each case, one run at a time, and benches/crossings.py writes the figures, the rows and the worst of each row into runs/crossings.txt. The target is not part of `make test`.

| Case | process, hbt | res, cap | vdd | temp |
|---|---|---|---|---|
| fast_hot_low | ff, bcs | bcs | 1.35 V | 85 C |
| slow_cold_high | ss, wcs | wcs | 1.65 V | -40 C |
| slow_bcs_cold_low, slow_bcs_cold_high | ss, wcs | bcs | 1.35 V, 1.65 V | -40 C |
| slow_bcs_hot_low, slow_bcs_hot_high | ss, wcs | bcs | 1.35 V, 1.65 V | 85 C |
| fast_wcs_cold_low, fast_wcs_cold_high | ff, bcs | wcs | 1.35 V, 1.65 V | -40 C |
| fast_wcs_hot_low, fast_wcs_hot_high | ff, bcs | wcs | 1.35 V, 1.65 V | 85 C |

Every figure in this note is from the extracted core as redrawn to its wiring budget, unless it names the first drawn core: signoff sim simulates Magic's capacitance extraction of build/gds/lna_core.gds, as its logs say ("Configured netlists"). The psrr and tone benches were not run at the crossings. The mismatch rows hold at typical, and the power row at typical only, so power_mw is recorded but not judged. The verdicts in the record are signoff's own, copied from each log.

## Results

The worst of each row over the ten cases is from runs/crossings.txt. The locked corners' worst is from `signoff run signoff/lna.toml` on the same extraction, as in the README's table.

| Row | Limit | Worst at the crossings | Case | Worst at the locked corners |
|---|---|---|---|---|
| s21 | at least 11 dB | 17.38 dB | slow_bcs_hot_low | 16.17 dB (slow_hot) |
| s11 | at most -8 dB | -15.65 dB | slow_bcs_hot_low | -14.07 dB (slow_hot) |
| s22 (stretch) | at most -10 dB | -7.88 dB, missed | slow_cold_high | -7.42 dB, missed (slow_hot) |
| nf | at most 4.0 dB | 2.08 dB | slow_bcs_hot_low | 2.35 dB (slow_hot) |
| rollett_k | at least 1 | 3.94 | slow_bcs_cold_low | 4.07 (fast_cold) |
| delta | at most 1 | 0.9888 | fast_wcs_cold_low | 0.9859 (fast_cold) |
| filter_drop | at most 60 mV | 23.95 mV | fast_wcs_cold_high | 23.20 mV (slow_cold) |
| vce_peak | at most 1.3 V | 1.069 V | fast_wcs_hot_high | 1.053 V (fast_hot) |
| settle | at most 10 us | 0.0062 us | fast_wcs_hot_low | 0.0045 us (slow_hot) |

Every binding row is met at every crossing. No block stops working: every ramp run reached 50 us, including those of the five cold cases, and the noise bench read the source resistor at 290 K in every case.

Five rows are worse at a crossing than at any locked corner, each by a small amount:

- |Delta| reaches 0.9888 with fast transistors and wcs passives at -40 C, so the margin to 1 is 0.011. K is 5.07 in that case, so the amplifier remains unconditionally stable.
- Rollett K falls to 3.94 with slow transistors and bcs passives at -40 C, against 4.07 at fast_cold.
- vce_peak is 1.069 V at fast_wcs_hot_high, 16 mV above fast_hot, in the run with the reference 20 us late. The only change from fast_hot is the passives' corner. A likely cause is the bleed in the cascode block, an rhigh whose sheet resistance is higher at wcs, so it carries less floor current and Q1 sits higher before the reference arrives. No run isolates it.
- The filter drop is 24 mV with wcs resistors and fast transistors at 1.65 V, where Rf is highest and the supply power is 8.8 mW.
- Bias settling reaches 0.0062 us at fast_wcs_hot_low against 0.0045 us at slow_hot, far inside the 10 us limit.

## S22

S22 misses the stretch limit of -10 dB at every case with wcs capacitors: slow_cold_high (-7.88 dB) and the four fast_wcs cases (-8.79 to -9.24 dB). Every case with bcs capacitors meets it, fast_hot_low at -12.35 dB and the four slow_bcs cases at -14.30 to -15.27 dB. This follows the locked corners, where the redrawn core misses at slow_hot and slow_cold (wcs capacitors) and meets at fast_cold and fast_hot (bcs). The drawn straps on coll tune the tank low, and the wcs capacitors pull it lower still (doc/notes/s22-stretch.md). The row gates nothing. The tuning of each case is not in the record, and no circuit was changed for it.

On the first drawn core the pattern was the reverse. The only miss at the crossings was fast_hot_low (-9.15 dB), and every case with wcs capacitors met the limit (runs/crossings.txt at commit 76892db, before the core was redrawn).
