# Transistor two-tone

The specification judges IIP3 on the model, and the model's intercept is held within 1 dB of the transistors' at a 10 MHz spacing at every corner. `make twotone` gives the transistors' side and the model's beside it. Two tones centred on 5.2 GHz, 1, 10 and 100 MHz apart, drive the extracted core into a 50 ohm load at the five corners, once at -30 dBm and once at -40 dBm available per tone from 50 ohm. The intercepts are read at -30 dBm, and the -40 dBm run of the same case checks that the products there grow as a cubic. The model testbench runs the same thirty cases. Every figure in this note is from the extracted core as built, with the tank shunt and the 3.05 kohm feed, unless it names an earlier commit.

benches/twotone.sp keeps the fixture of the tone bench and puts two sine sources in series behind the 50 ohm source resistor. The spacing and the level per tone come from `--at spacing=HZ --at pin=DBM`. The base network settles in about 100 ns, so nothing is kept before 100 ns. The run then goes on for 20 ns and a window of whole beat periods at least 100 ns long (1 us at 1 MHz, 100 ns at 10 MHz, ten beats at 100 MHz), in even steps of 2 ps.

ovafront.twotone fits DC and every mixing product up to third order, together with the two fifth-order products beside the IM3 pair, by weighted least squares at their exact frequencies. Each IM3 product is read against the tone on its own side:

- P_av = EMF^2 / (8 R_source) per tone, in dBm
- IIP3 = P_av + (P_tone - P_IM3) / 2, for the lower product (2 f1 - f2) against f1 and for the upper one (2 f2 - f1) against f2
- iip3_dbm is the lower of the two, from the product higher in dBc

A window shorter than one beat period, time steps of half a period of the highest fitted product or more, unequal source tones, and a product that does not stand above the fit's rms residual are refused. benches/post_twotone.py reads the last window and the window 20 ns earlier. It fails if the source misses its level by more than 0.01 dB, if either intercept moves by more than 0.1 dB between the two windows, if ngspice ran with looser tolerances than those below, or if any time step in the windows but the run's last differs from the median step by more than 1%.

## Running it

`make twotone` runs `signoff sim benches/twotone.toml twotone --corner CORNER --samples 0 -j 1 --at spacing=SPACING --at pin=LEVEL` for each case, and then the model testbench with the same settings (`signoff sim signoff/lna.toml model --corner CORNER --samples 0 -j 1 --at spacing=SPACING --at pin=LEVEL`). JOBS runs go at a time, two unless `make twotone JOBS=N` says otherwise, each on one thread. benches/twotone.py reads every run and writes runs/twotone.txt, and the record is printed whatever the outcome. A run that failed or could not be read is listed under FAILED RUNS with its reason, and the target then exits with status 1.

For each source, extracted core and model, the record gives:

| Section | Contents |
|---|---|
| table at -30 dBm | IIP3 of the worse product, both products in dBc and as intercepts, their asymmetry, the gain and the settling shift, for every corner and spacing |
| LEVEL CHECK | the fall of each tone and each IM3 product from -30 to -40 dBm, the shift of each intercept, and whether the case holds |
| WORST IIP3 | the lowest intercept at -30 dBm over corners and spacings, and beside it the lowest among the cases whose level check holds |
| FAILED RUNS | every run not read, with the reason |

A case holds its level check when both tones fall by 10 dB within 0.1 dB and both IM3 products fall by 30 dB within 1 dB. A case with either run missing does not hold, and it is left out of the second pick. A section MODEL LESS TRANSISTORS at the end gives the model's intercept less the transistors' for every case.

## Tolerances

signoff/lna.toml sets `options = "reltol=1e-4"` under [spice], and signoff writes it as `.option seed=1 reltol=1e-4` at the top of every deck that it runs (line 9 of each run.sp under build/, and of header.spice, which the model bench includes). The two-tone deck's own line, `.options reltol=1e-6 vntol=1e-10 trtol=700`, comes after it. Of several .options lines ngspice runs with the last, so the deck's values hold. The shell variable $reltol does not show this, since it keeps the first line's value (1e-4). The deck therefore runs ngspice's `option` command after the transient, which lists the options that the simulator ran with, and benches/post_twotone.py reads reltol, vntol, abstol and trtol from that listing in run.log. The record's third header line gives them for every run read. The model bench writes the same .options line into its two-tone deck and reads the same listing from model_two_tone.log. tests/test_post_twotone.py runs a small clipper deck with the two lines in signoff's order and shows that the listing and the count of time points both follow the last line.

At -40 dBm per tone the IM3 products lie 2 to 7 uV at rfout, close to the default vntol of 1 uV. With reltol tightened to 1e-6 and trtol at its default of 7, the step control cut about half the 2 ps steps, and the uneven steps moved the products. The following single runs at slow_hot, -40 dBm per tone, on the extracted core of commit f250fde (before the tank shunt and the 3.05 kohm feed), are not recorded in runs/. Each ran as `signoff sim benches/twotone.toml twotone --corner slow_hot --samples 0 -j 1 --at spacing=SPACING --at pin=-40`, the first row on the deck as it stood before this change, and the other rows except the last on scratch copies of the deck with the options and largest step shown (and a print step of 0.1 ps where trtol or the step changed, which left the reading at 2 ps unchanged):

| reltol, vntol, trtol | Largest step | Steps | IIP3, 1 MHz apart | IIP3, 100 MHz apart |
|---|---|---|---|---|
| 1e-4, 1e-6 (default), 7 | 2 ps | even | -5.36 dBm | -1.17 dBm |
| 1e-6, 1e-10, 7 | 2 ps | uneven | -5.02 dBm | +0.31 dBm |
| 1e-7, 1e-11, 7 | 2 ps | uneven | -5.29 dBm | -0.87 dBm |
| 1e-8, 1e-12, 7 | 2 ps | uneven | not run | -1.63 dBm |
| 1e-6, 1e-10, 7 | 0.5 ps | even | -5.55 dBm | -1.74 dBm |
| 1e-6, 1e-10, 7 | 0.25 ps | even | not run | -1.37 dBm |
| 1e-6, 1e-10, 700 | 1 ps | even | not run | -1.83 dBm |
| 1e-8, 1e-12, 70000 | 2 ps | even | -5.60 dBm | -1.82 dBm |
| 1e-8, 1e-12, 70000 | 0.25 ps | even | not run | -1.83 dBm |
| 1e-6, 1e-10, 700 (benches/twotone.sp) | 2 ps | even | -5.60 dBm | -1.82 dBm |

With trtol raised 100 times along with reltol, the truncation limit stays where reltol=1e-4 put it, and every step stays at 2 ps. The readings then agree within 0.004 dB from reltol 1e-6 to 1e-8 and from 2 ps to 0.25 ps. Against the deck as it stood, the intercept at -40 dBm moves by -0.24 dB at 1 MHz and -0.66 dB at 100 MHz. The lower product rises from -69.28 to -68.80 dBc at 1 MHz and from -77.66 to -76.35 dBc at 100 MHz, and the upper one from -86.35 to -82.29 dBc at 100 MHz. At -30 dBm the products are ten times larger, and the same case at 100 MHz read -2.61 dBm against -2.63 dBm in runs/twotone.txt as of commit f250fde. The model's two-tone at slow_hot, 100 MHz apart and -40 dBm, read -0.77 dBm with reltol 1e-6 and trtol 7 (uneven steps) and -1.03 dBm with trtol 700 (`signoff sim signoff/lna.toml model --corner slow_hot --samples 0 -j 1 --at spacing=100000000 --at pin=-40`, before and after the change of tolerances, on the core of commit f250fde). Its model_two_tone.sp, rerun in a copy of the run folder with reltol 1e-8 and trtol 70000, read -1.02 dBm. None of these is recorded.

The model bench's own row moves with its deck. On the core of commit f250fde at tt, 10 MHz apart and -30 dBm, the model's iip3_dbm read -4.83 dBm with trtol 700, where it read -4.70 dBm with trtol 7 (`signoff sim signoff/lna.toml model --corner tt --samples 0`, both rows met, model_s21 0.132 dB).

## Results

runs/twotone.txt was made by `make twotone` on the core as built. Its header lists reltol 1e-6, vntol 1e-10 and trtol 700 for all thirty runs of the extracted core and thirty of the model, and no run failed.

IIP3 in dBm, read from the worse product at -30 dBm per tone, with the side of that product (extracted core, runs/twotone.txt):

| Corner | 1 MHz apart | 10 MHz apart | 100 MHz apart |
|---|---|---|---|
| tt | -2.54 (lower) | -2.74 (lower) | 0.11 (lower) |
| slow_cold | -4.07 (lower) | -3.55 (lower) | 0.24 (lower) |
| slow_hot | -3.94 (lower) | -4.06 (lower) | -1.22 (lower) |
| fast_cold | -0.15 (lower) | -0.35 (lower) | 1.72 (upper) |
| fast_hot | -1.86 (lower) | -2.62 (lower) | -2.14 (lower) |

The lowest intercept is -4.07 dBm at slow_cold with tones 1 MHz apart, and its level check holds, so it is also the lowest among the cases that hold. The narrow spacings are worst at the slow corners, where the beat through the base network sets the intercept (doc/notes/base-feed.md). fast_cold has the highest intercept at every spacing, which agrees with R3 and R9 of the design review, where fast_cold is not the worst corner for IIP3. On the core of commit f250fde the lowest was -6.05 dBm at fast_hot with tones 10 MHz apart, read at reltol 1e-4 (runs/twotone.txt as of commit f250fde), and on the first drawn core -5.90 dBm at slow_hot with tones 1 MHz apart (runs/twotone.txt as of commit 76892db).

The lower IM3 product lies above the upper one by 0.26 to 0.53 dB at 1 MHz, by 2.47 to 4.91 dB at 10 MHz (4.91 dB at tt) and by -1.78 to 6.36 dB at 100 MHz. The asymmetry at 10 MHz fits the beat through the base network that R4 and R12 of the design review describe. A scratch run on the schematic at tt before the core was redrawn, with the base held at its DC voltage through 1 uH, which is not recorded, brought the two products within 1.4 dB and the intercept to -1.04 dBm (doc/notes/model-iip3.md). The model's comparison at 10 MHz must take the worse product, as the record does.

## Level check

The check holds at 9 of the 15 transistor cases: at 1 and 10 MHz at every corner but fast_hot, and at 100 MHz at slow_cold. Both tones fall by 9.94 to 10.00 dB in every case, so every miss is in the products. At fast_hot they fall by 32.5 to 34.8 dB for 10 dB less drive at every spacing, and at 100 MHz at tt, slow_hot and fast_cold by 31.0 to 32.5 dB. Where the check misses, each intercept at -30 dBm lies 0.5 to 2.4 dB under its reading at -40 dBm, so it errs low and cannot hide a lower intercept.

In the settling check no intercept of the -30 dBm runs moved by more than 0.001 dB between the two windows.

## Run time

The two single runs of the deck at slow_hot and -40 dBm per tone, on the core of commit f250fde, ran side by side, each on one ngspice thread, while other jobs shared the machine. With tones 1 MHz apart the run took 135 s, of which ngspice took 124 s and the post script about 9 s. With tones 100 MHz apart it took 31 s, of which ngspice took 28 s. On the deck at reltol 1e-4 ngspice took 101 s and 17 s for the same two cases. A run at 10 MHz keeps the same 120 ns as one at 100 MHz. The whole target was not timed.

## The model beside the transistors

The model reads above the transistors in every case of runs/twotone.txt, by 0.17 to 0.70 dB at 10 MHz (slow_hot the largest), 0.14 to 0.80 dB at 1 MHz and 0.17 to 1.47 dB at 100 MHz (slow_cold the largest). Only the 10 MHz spacing is held within 1 dB. The model's lower product lies 2.21 to 6.12 dB above the upper one at 10 MHz, against 2.47 to 4.91 dB on the transistors, and its worst intercept is -3.92 dBm (slow_cold, 1 MHz). Its own level check holds at 6 of its 15 cases and misses at fast_hot at every spacing, as the transistors' does. doc/notes/model-iip3.md describes how the model came to agree.
