# Crossings outside the locked corners

The five locked corners move the transistors, the passives, the supply and the temperature together. The specification's ranges also allow the transistors and the passives to sit at opposite corners, and the fast corner to meet a low supply, so we ran the whole amplifier at ten such crossings. benches/crossings.toml includes signoff/lna.toml and adds the crossings as corners. `make crossings` runs `signoff sim benches/crossings.toml BENCH --corner CASE --samples 0 -j 1` for the sp, noise and ramp benches at each case, one run at a time, and benches/crossings.py writes the figures, the rows and the worst of each row into runs/crossings.txt. The target is not part of `make test`.

| Case | process, hbt | res, cap | vdd | temp |
|---|---|---|---|---|
| fast_hot_low | ff, bcs | bcs | 1.35 V | 85 C |
| slow_cold_high | ss, wcs | wcs | 1.65 V | -40 C |
| slow_bcs_cold_low, slow_bcs_cold_high | ss, wcs | bcs | 1.35 V, 1.65 V | -40 C |
| slow_bcs_hot_low, slow_bcs_hot_high | ss, wcs | bcs | 1.35 V, 1.65 V | 85 C |
| fast_wcs_cold_low, fast_wcs_cold_high | ff, bcs | wcs | 1.35 V, 1.65 V | -40 C |
| fast_wcs_hot_low, fast_wcs_hot_high | ff, bcs | wcs | 1.35 V, 1.65 V | 85 C |

Every figure in this note is from the schematic with estimated wire loads. The psrr and tone benches were not run at the crossings. The mismatch rows hold at typical, and the power row at typical only, so power_mw is recorded but not judged.

## Results

The worst of each row over the ten cases is from runs/crossings.txt. The locked corners' worst is from `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0` on the same circuits, and agrees with the README's table.

| Row | Limit | Worst at the crossings | Case | Worst at the locked corners |
|---|---|---|---|---|
| s21 | at least 11 dB | 17.46 dB | slow_bcs_hot_low | 16.32 dB (slow_hot) |
| s11 | at most -8 dB | -16.02 dB | slow_bcs_hot_low | -14.27 dB (slow_hot) |
| s22 (stretch) | at most -10 dB | -9.02 dB, missed | slow_cold_high | -8.57 dB (slow_hot) |
| nf | at most 4.0 dB | 2.04 dB | slow_bcs_hot_low | 2.33 dB (slow_hot) |
| rollett_k | at least 1 | 6.97 | slow_bcs_cold_low | 7.33 (fast_cold) |
| delta | at most 1 | 0.9888 | fast_wcs_cold_low | 0.9859 (fast_cold) |
| filter_drop | at most 60 mV | 23.95 mV | fast_wcs_cold_high | 23.20 mV (slow_cold) |
| vce_peak | at most 1.3 V | 1.069 V | fast_wcs_hot_high | 1.053 V (fast_hot) |
| settle | at most 10 us | 0.0065 us | fast_wcs_hot_low | 0.0056 us (slow_hot) |

Every binding row is met at every crossing. No block stops working: every ramp run reached 50 us, including the six cold ones, and the noise bench read the source resistor at 290 K in every case.

Four rows are worse at a crossing than at any locked corner, each by a small amount:

- |Delta| reaches 0.9888 with fast transistors and wcs passives at -40 C, so the margin to 1 is 0.011. K stays near 10 in that case, so the amplifier remains unconditionally stable.
- Rollett K falls to 6.97 with slow transistors and bcs passives at -40 C.
- vce_peak is 1.069 V at fast_wcs_hot_high, 16 mV above fast_hot, in the run with the reference 20 us late. The only change from fast_hot is the passives' corner. We believe the cause is the bleed in the cascode block, an rhigh whose sheet resistance is 1700 ohm at wcs against 1020 ohm at bcs in the kit's models, so it carries less floor current and Q1 sits higher before the reference arrives.
- The filter drop is 24 mV with wcs resistors and fast transistors at 1.65 V, where Rf is highest and the core draws 8.8 mW.

## S22 at slow_cold_high

S22 is -9.02 dB at slow_cold_high against the stretch limit of -10 dB, as at slow_cold (-9.01 dB). The row gates nothing. It depends on both corners together:

| Transistors | bcs capacitors | wcs capacitors |
|---|---|---|
| slow (ss, hbt wcs) | -13.9 to -15.1 dB | -9.02 dB (missed) |
| fast (ff, hbt bcs) | -10.86 dB | -10.16 to -10.58 dB |

We hold the lc_load block responsible, for the reason given in doc/notes/s22-stretch.md. C1 and C2 tap the 50 ohm port only partly, and at the slow corners the wcs capacitors pull the tank with Ld to about 4.9 GHz, so the mismatch grows towards 5.3 GHz. slow_cold_high has the transistors and passives of slow_cold and lies within 0.02 dB of it, so the higher supply does not change S22. The tuning does not explain why the fast cases stay near -10.5 dB at either capacitor corner, and we have not looked into it. No circuit was changed.
