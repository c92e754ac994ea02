# Transistor two-tone

The specification judges IIP3 on the model, and the model's intercept is held within 1 dB of the transistors' at a 10 MHz spacing at every corner. `make twotone` gives the transistors' side. Two tones centred on 5.2 GHz, 1, 10 and 100 MHz apart, each at -30 dBm available from 50 ohm, drive the extracted core into a 50 ohm load at the five corners. Every figure in this note is from the extracted core as redrawn to its wiring budget, as the header of runs/twotone.txt says, unless it names the schematic or the first drawn core.

benches/twotone.sp keeps the fixture of the tone bench and puts two sine sources in series behind the 50 ohm source resistor. The spacing and the level per tone come from `--at spacing=HZ --at pin=DBM`. The base network settles in about 100 ns, so nothing is kept before 100 ns. The run then goes on for 20 ns and a window of whole beat periods at least 100 ns long (1 us at 1 MHz, 100 ns at 10 MHz, ten beats at 100 MHz), with a largest step of 2 ps.

ovafront.twotone fits DC and every mixing product up to third order, together with the two fifth-order products beside the IM3 pair, by weighted least squares at their exact frequencies. Each IM3 product is read against the tone on its own side:

- P_av = EMF^2 / (8 R_source) per tone, in dBm
- IIP3 = P_av + (P_tone - P_IM3) / 2, for the lower product (2 f1 - f2) against f1 and for the upper one (2 f2 - f1) against f2
- iip3_dbm is the lower of the two, from the product higher in dBc

A window shorter than one beat period, time steps of half a period of the highest fitted product or more, unequal source tones, and a product that does not stand above the fit's rms residual are refused. benches/post_twotone.py reads the last window and the window 20 ns earlier. It fails if the source misses its level by more than 0.01 dB or if either intercept moves by more than 0.1 dB between the two windows. `make twotone` runs `signoff sim benches/twotone.toml twotone --corner CORNER --samples 0 -j 1 --at spacing=SPACING --at pin=LEVEL` for each case, two at a time, and benches/twotone.py writes runs/twotone.txt. A failed run is listed there with its reason. The same target runs the model testbench with the same spacing and level (`signoff sim signoff/lna.toml model --corner CORNER --samples 0 -j 1 --at spacing=SPACING --at pin=LEVEL`), whose two-tone is timed and read as the transistors' is, and the record gives the model's intercept beside the transistors' for every case.

## Results

IIP3 in dBm, read from the worse product at -30 dBm per tone, with the side of that product:

| Corner | 1 MHz apart | 10 MHz apart | 100 MHz apart |
|---|---|---|---|
| tt | -5.48 (lower) | -5.04 (lower) | -1.99 (lower) |
| slow_cold | -5.92 (lower) | -4.66 (lower) | -0.96 (lower) |
| slow_hot | -5.89 (lower) | -5.72 (lower) | -2.63 (lower) |
| fast_cold | -3.75 (lower) | -3.13 (lower) | -1.07 (upper) |
| fast_hot | -5.48 (lower) | -6.05 (lower) | -4.74 (lower) |

The lowest intercept is -6.05 dBm at fast_hot with tones 10 MHz apart. fast_cold has the highest intercept at 1 and 10 MHz, and at 100 MHz it lies 0.11 dB under slow_cold. That agrees with R3 and R9 of the design review, where fast_cold is not the worst corner for IIP3. On the first drawn core the lowest intercept was -5.90 dBm at slow_hot with tones 1 MHz apart (runs/twotone.txt as of commit 76892db).

The lower IM3 product lies above the upper one by 0.4 to 1.2 dB at 1 MHz, by 3.6 to 10.0 dB at 10 MHz (10.0 dB at fast_cold, 7.0 dB at tt) and by -1.5 to 4.6 dB at 100 MHz. The asymmetry at 10 MHz fits the beat through the base network that R4 and R12 of the design review describe. A scratch run on the schematic at tt before the core was redrawn, with the base held at its DC voltage through 1 uH, which is not recorded, brought the two products within 1.4 dB and the intercept to -1.04 dBm (doc/notes/model-iip3.md). The asymmetry is largest where the upper product is smallest (-63.7 dBc at fast_cold). The model's comparison at 10 MHz must take the worse product, as the record does.

## Level and step checks

At tt the record repeats each spacing at -40 dBm per tone. For 10 dB less drive both tones fall by 9.93 to 9.95 dB. At 1 MHz the products fall by 30.68 and 30.58 dB, so the intercepts move by 0.4 dB at most, and the record's check holds. At 10 MHz they fall by 31.06 and 30.25 dB. The lower product falls 0.06 dB more than the check's 1 dB allows, and its intercept read at -40 dBm lies 0.56 dB above the one at -30 dBm, so the record marks that spacing as not holding. At 100 MHz they fall by 32.46 and 32.95 dB, and the intercepts read at -40 dBm lie 1.25 and 1.50 dB above those at -30 dBm. At that spacing the products are small (-56 to -58 dBc at tt), and from -30 dBm they do not yet fall as a cubic. The other corners were not run at -40 dBm. Where the check misses, the -30 dBm reading lies under the -40 dBm one, so it errs low and cannot hide a lower intercept. The lowest intercept (fast_hot, 10 MHz) comes from the spacing where, at tt, that reading lies 0.56 dB low.

In the settling check no intercept of the -30 dBm runs moved by more than 0.032 dB (fast_cold, 10 MHz apart), and every other run's moved by 0.03 dB or less.

In scratch copies of the deck on the first drawn core at tt with tones 100 MHz apart (not part of the record), a largest step of 5 ps read the lower product's intercept 0.04 dB below the one at 2 ps, and 1 ps agreed with 2 ps within 0.001 dB. The upper product moved by up to 0.04 dB between 2 ps and 1 ps.

## Run time

`make twotone` runs two simulations at a time, each on one thread. A run with tones 1 MHz apart is the longest, since its window is 1 us. The run times are not recorded.

## The model beside the transistors

With the same settings the model's intercept lies within 0.5 dB of the transistors' at 10 MHz at every corner (+0.34 dB at tt, +0.50 dB at slow_hot, -0.21 dB at fast_cold). It does not lie within 1 dB at every spacing: with tones 100 MHz apart it reads 1.68 dB above the transistors at slow_cold and 1.08 dB above at slow_hot, where the first drawn core gave +0.95 and +0.57 dB (runs/twotone.txt as of commit 76892db). No row holds that spacing. The model's lower product lies 3.0 to 11.6 dB above the upper one at 10 MHz. At fast_cold the model's upper product sits at -64.9 dBc against -63.7 dBc on the transistors, so the side that cancels cancels a little deeper in the model, but the worse product, which sets the intercept, agrees. The model's own level check at tt holds at 1 MHz and misses at 10 and 100 MHz, where its upper product falls by 28.9 and 33.8 dB for 10 dB less drive. doc/notes/model-iip3.md describes how the model came to agree.
