# The model's IIP3 against the transistors'

The model's two-tone must lie within 1 dB of the extracted core's at a 10 MHz spacing at every corner. The first cut of the model met its two rows (iip3 and model_s21) but missed this agreement by up to 4.7 dB, always on the optimistic side. The model was brought into agreement on the first drawn core, and the records were run again when the core was redrawn to its wiring budget (commit f250fde) and again on the core as built, with the tank shunt and the 3.05 kohm feed. Each figure below names the record that holds it or says that its run is not recorded. The transistor figures are the extracted core's from `make twotone` (runs/twotone.txt), at -30 dBm per tone.

| Corner | Transistors, first drawn core | First cut | Junctions fitted at temperature, first drawn core | Transistors, f250fde | Model, f250fde | Transistors, as built | Model, as built |
|---|---|---|---|---|---|---|---|
| tt | -4.91 dBm | -2.63 dBm | -4.78 dBm | -5.04 dBm | -4.70 dBm | -2.74 dBm | -2.24 dBm |
| slow_cold | -4.66 dBm | -3.33 dBm | -4.57 dBm | -4.66 dBm | -4.42 dBm | -3.55 dBm | -3.27 dBm |
| slow_hot | -5.82 dBm | -3.49 dBm | -5.42 dBm | -5.72 dBm | -5.22 dBm | -4.06 dBm | -3.36 dBm |
| fast_cold | -2.84 dBm | -0.39 dBm | -2.97 dBm | -3.13 dBm | -3.34 dBm | -0.35 dBm | -0.19 dBm |
| fast_hot | -5.69 dBm | -1.04 dBm | -5.62 dBm | -6.05 dBm | -5.95 dBm | -2.62 dBm | -1.96 dBm |

The model columns are iip3_dbm of the model bench (`signoff sim signoff/lna.toml model --corner CORNER --samples 0`, tones at 5.195 and 5.205 GHz), as `make model-record` writes it into runs/model.txt. The first cut is runs/model.txt as of commit 29c4f55, on the first drawn core. The two columns of the first drawn core are runs/twotone.txt and runs/model.txt as of commit 76892db, before the core was redrawn. The two f250fde columns are runs/twotone.txt and runs/model.txt as of commit f250fde, on the core redrawn to its wiring budget. The two columns of the core as built are runs/twotone.txt and runs/model.txt as they stand, and the model section of runs/twotone.txt gives the same model figures at 10 MHz. Every transistor column is at 10 MHz. The runs of the second and third attempts below are not recorded, so the table has no column for them.

## First cut

The model held the input network, Q1's cubic collector current with a base current of ic over beta, the base network and mirror, Q2 as a junction, a linear output capacitance and the tap. It was 1.3 to 4.7 dB optimistic, and its two IM3 products lay within 1.7 dB of each other (runs/model.txt at commit 29c4f55), where the transistors' lower product lay 4.0 to 12.1 dB above the upper one at 10 MHz (runs/twotone.txt at commit 76892db). On the core as built it lies 2.5 to 4.9 dB above (runs/twotone.txt).

The first scratch runs probe the transistor side, on the schematic as it then stood (Cex of 0.5 pF) at tt and 10 MHz with the two-tone deck of `make twotone` (`signoff sim benches/twotone.toml twotone --corner tt --samples 0 --schematic --at spacing=10e6 --at pin=-30`) in scratch copies. These runs are not recorded:

- With self-heating off (selft=0 on every npn13G2) the intercept moved from -4.61 to -4.57 dBm, so Q1's thermal response at the beat is not the cause.
- With the base held at its DC voltage through 1 uH, so that the beat sees no impedance there, the intercept rose to -1.04 dBm and the two products came within 1.4 dB. The beat at the base is the mechanism of R4.
- A large capacitor on vtank changed nothing (-4.65 dBm).

A least-squares fit of the base and emitter voltages of the same transistor run and of the model, also not recorded, put the model's beat at the base within 10% in amplitude and 2 degrees in phase of the transistors' (0.30 against 0.33 mV). The model's base network was therefore right, and the error lay in a term that the beat mixes with.

## Second attempt: Q1's diffusion charge

Q1's diffusion charge, tau_F times the nonlinear collector current, was added to the model's base current in a scratch copy. With tau_F of 0.21 and 0.42 ps the intercept at tt moved by 0.06 and 0.08 dB only (runs not recorded), so the charge was taken out again.

## Third attempt: Q2's base-collector charge

Q2's collector sits within about 40 mV of its base at the operating point at tt (not recorded), and a -30 dBm tone swings it by about 220 mV (coll_swing_mv of 216.5 mV at -30 dBm and tt in runs/tone_sweep.txt as of commit 149c9af, on the circuit of commit f250fde, and 184.0 mV on the core as built), so Q2's base-collector depletion capacitance is strongly nonlinear there. The model was given that charge, with the zero-bias capacitance, built-in voltage and grading of the kit's model card, in place of the same part of its linear output capacitance. In runs that are not recorded, the model then lay within 0.4 dB of the transistors at tt at 1, 10 and 100 MHz, with the lower product 8.7 dB above the upper one (8.4 dB on the transistors of the first drawn core, runs/twotone.txt at commit 76892db). At the other corners it missed by up to 2.5 dB, optimistic at the hot corners and pessimistic at the cold ones.

## Fourth attempt: the junctions at the device's temperature

The card gives the built-in voltage at the nominal temperature, and the device scales it with temperature. The model testbench now sweeps a Q2 unit's collector by 0.4 V either side of its bias at the corner and fits the zero-bias capacitance and built-in voltage of both the base-collector and the collector-substrate junctions to the device's own capacitances, with the card's grading. The fitted base-collector built-in voltage is 0.42 V at the hot corners and 0.69 V at the cold ones (pc2 in runs/model.txt). With that the model lay within 0.4 dB of the transistors at 10 MHz at every corner of the first drawn core, and its linear S21 within 0.16 dB of theirs (runs/twotone.txt and runs/model.txt at commit 76892db).

## On the redrawn core and the core as built

The model was not changed for the redrawn core. Its parameters are fitted again at each corner from the extraction's operating point and passives, with Cex at its drawn 0.46 pF. On the core of commit f250fde it lay within 0.5 dB of the transistors at 10 MHz at every corner (+0.50 dB at slow_hot the largest).

For the core as built the model gained the tank shunt rq, a resistor from coll to vtank at Rq's value at the corner, and nothing else. It lies within 0.70 dB of the transistors at 10 MHz at every corner (slow_hot the largest), and its linear S21 within 0.31 dB of theirs at 5.2 GHz (slow_hot, runs/model.txt). With tones 100 MHz apart it reads 1.47 dB above the transistors at slow_cold (runs/twotone.txt), where the core of commit f250fde gave +1.68 dB and the first drawn core +0.95 dB. No row holds that spacing. runs/twotone.txt gives the model beside the transistors at every spacing, and runs/model.txt every fitted parameter.
