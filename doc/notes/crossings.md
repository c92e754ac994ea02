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

Every figure in this note is from the extracted core as built, with the tank shunt and the 3.05 kohm feed, unless it names an earlier commit: signoff sim simulates Magic's capacitance extraction of build/gds/lna_core.gds, as its logs say ("Configured netlists"). The psrr and tone benches were not run at the crossings. The mismatch rows hold at typical, and the power row at typical only, so power_mw is recorded but not judged. The verdicts in the record are signoff's own, copied from each log.

## Results

The worst of each row over the ten cases is from runs/crossings.txt. The locked corners' worst is from `signoff run signoff/lna.toml` on the same extraction, as in the README's table.

| Row | Limit | Worst at the crossings | Case | Worst at the locked corners |
|---|---|---|---|---|
| s21 | at least 11 dB | 16.15 dB | slow_bcs_hot_low | 15.57 dB (slow_hot) |
| s11 | at most -8 dB | -15.94 dB | slow_bcs_hot_low | -14.09 dB (slow_hot) |
| s22 (stretch) | at most -10 dB | -11.87 dB | slow_cold_high | -11.12 dB (slow_hot) |
| nf | at most 4.0 dB | 2.22 dB | slow_bcs_hot_low | 2.44 dB (slow_hot) |
| rollett_k | at least 1 | 6.43 | slow_bcs_cold_low | 7.04 (slow_cold) |
| delta | at most 1 | 0.9778 | fast_wcs_cold_low | 0.9701 (slow_cold) |
| filter_drop | at most 60 mV | 24.08 mV | fast_wcs_cold_high | 23.19 mV (slow_cold) |
| vce_peak | at most 1.3 V | 1.069 V | fast_wcs_hot_high | 1.053 V (fast_hot) |
| settle | at most 10 us | 0.0011 us | fast_wcs_cold_high | 0.0011 us (fast_cold) |

Every row run is met at every crossing, the stretch row S22 included. No block stops working: every ramp run reached 50 us, including those of the five cold cases, and the noise bench read the source resistor at 290 K in every case.

Five rows are worse at a crossing than at any locked corner, each by a small amount:

- |Delta| reaches 0.9778 with fast transistors and wcs passives at -40 C, so the margin to 1 is 0.022. K is 7.92 in that case, so the amplifier remains unconditionally stable.
- Rollett K falls to 6.43 with slow transistors and bcs passives at -40 C, against 7.04 at slow_cold.
- vce_peak is 1.069 V at fast_wcs_hot_high, 16 mV above fast_hot, in the run with the reference 20 us late. The only change from fast_hot is the passives' corner. A likely cause is the bleed in the cascode block, an rhigh whose sheet resistance is higher at wcs, so it carries less floor current and Q1 sits higher before the reference arrives. No run isolates it.
- The filter drop is 24.1 mV with wcs resistors and fast transistors at 1.65 V, where Rf is highest and the supply power is 8.8 mW.
- Bias settling takes 1.09 ns at fast_wcs_cold_high against 1.06 ns at fast_cold, far inside the 10 us limit.

## S22

S22 meets the stretch limit of -10 dB at every case, -11.87 dB at worst (slow_cold_high). The next are fast_hot_low (-12.88 dB) and the four fast_wcs cases (-13.32 to -14.07 dB), and the four slow_bcs cases lie at -16.28 to -17.84 dB. The crossings move the tank's centre as the locked corners do, and the tank shunt keeps the output matched over that spread (doc/notes/s22-stretch.md).

Before the shunt, on the core of commit f250fde, S22 missed at every case with wcs capacitors: slow_cold_high at -7.88 dB and the four fast_wcs cases at -8.79 to -9.24 dB (runs/crossings.txt as of commit f250fde). On the first drawn core the only miss was fast_hot_low (-9.15 dB, runs/crossings.txt at commit 76892db).
