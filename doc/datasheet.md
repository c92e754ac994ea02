# ovafront-lna datasheet

ovafront-lna is a 5.2 GHz low-noise amplifier on IHP SG13G2 for the receiver of a wireless microcontroller. It is a cascode of npn13G2 heterojunction bipolar transistors with inductive degeneration. Q1 (four units of ten emitters at about 5 mA) is the common-emitter stage, with the emitter coil Le and the base coil Lg. Q2 (four units) is the common-base stage on top of it and drives the load coil Ld, which a capacitive tap (C1, C2) couples to 50 ohm, with a 1.5 kohm resistor (Rq) across the tank. A mirror sets Q1's current at 20 times a 250 uA reference, Q2's base is biased from the filtered supply through an RC network, and an RC filter isolates the amplifier from the supply that it shares with digital logic. The kit's ESD diodes protect the RF input in a cell of their own, rf_esd, which sits at the pad.

The input is designed for a simultaneous noise and power match at 5.2 GHz, seen through Lg and the ESD cell's 85 fF at the pad. The emitter length of Q1, its current density and about 0.41 pF across its base and emitter are chosen together, so that the optimum source impedance for noise and the conjugate of the input impedance both lie near 50 ohm at the source. The 0.41 pF is the capacitor Cex, drawn at 0.36 pF, with about 50 fF from the drawn straps between base and emitter (doc/layout.md). Le then sets the real part of the input impedance, which is about omega_T Le plus the base and coil resistance, and Lg cancels the reactance. doc/match.md gives the derivation, and doc/notes/esd.md the re-centring for the ESD cell. At tt on the extracted core in high gain Zopt is 40.9 + j0.9 ohm at 5.2 GHz and the NF at 50 ohm lies 0.023 dB above Fmin (`signoff sim signoff/lna.toml noiseparams --corner tt --samples 0 -j 1`, the run of `make circles`, not kept in runs/).

## Changes from the CMOS design

The design starts from the inductively degenerated cascode LNA of Design example of a 5.2 GHz LNA in a CMOS process (Institute of RF and Optoelectronic Integrated Circuits, Southeast University), Sections 1 and 3, a 0.18 um RF CMOS design. Its gate coil and source degeneration coil are kept as Lg and Le, with the base and emitter in place of gate and source. These parts were changed:

- The MOS pair is replaced by npn13G2 transistors, because these HBTs reach 5.2 GHz with lower noise than the MOS devices of the SG13G2 PDK.
- The supply is 1.5 V (1.35 to 1.65 V), and the collector-emitter voltage is split across Q1 and Q2, because npn13G2 breaks down near 1.6 V. A supply-ramp testbench shows that neither transistor goes above 1.3 V while the bias settles, on a supply that rises over 1 us.
- The CMOS design tunes its pad capacitors to reach its match (Section 3), and its authors note that these cannot be held to such precision on silicon. They are gone. Lg and Le set the input match around the fixed capacitance of the ESD cell, and Cex sets the linearity and, with Q1's size, the noise optimum.
- Lg, Le and Ld are lumped models with a Q of 8 at 5.2 GHz, placed outside the drawn core. Their loss counts in every figure of this datasheet.
- An RC supply filter (Rf of 4.35 ohm rppd, Cf of fifteen 6.35 pF cap_cmim units, 95 pF in all) is added, because the amplifier sits beside digital logic. Its drop is held under 60 mV, since the headroom at 1.35 V and -40 C is tight.

## Pins

The IP is two drawn cells, the core lna_core and the ESD cell rf_esd, which is placed at the RF input pad. The three coils connect to the core's pins outside it, and Lg reaches the pad. circuits/lna.spice joins the two cells as every testbench simulates them.

| Pin | Function | Connection |
|---|---|---|
| rfin | RF input, Cdc's top plate | from the pad and rf_esd's rfin, by the route below |
| emit | Q1's emitters | to ground through Le |
| coll | cascode collector, to C1 | to vtank through Ld |
| vtank | filtered supply | feeds Ld and Rq |
| rfout | RF output, the tap between C1 and C2 | 50 ohm load |
| vdd | supply | 1.35 to 1.65 V |
| iref | reference current input | 250 uA from vdd |
| gnd | ground and substrate | ground |
| en | enable, 1.2 V logic (1 = on), pulled low inside | from the radio's 1.2 V domain |
| gain | gain select, 1.2 V logic (1 = high gain, 0 = low gain), pulled high inside while en is high | from the radio's 1.2 V domain |

| Coil | Value | Between | Loss at 5.2 GHz |
|---|---|---|---|
| Lg | 1.2 nH | source and the pad | 4.9 ohm in series |
| Le | 0.3 nH | emit and gnd | 1.23 ohm in series |
| Ld | 2 nH | vtank and coll | 8.2 ohm in series (about 520 ohm in parallel) |

| rf_esd pin | Function | Connection |
|---|---|---|
| rfin | the pad's node, on Metal3 | the pad, Lg, and lna_core's rfin by the route |
| vdd | cathode of diodevdd_2kv and guard ring of diodevss_2kv | lna_core's vdd, never vtank |
| gnd | anode of diodevss_2kv and guard ring of diodevdd_2kv | gnd |

The route from rf_esd's rfin to lna_core's rfin is at most 100 um of TopMetal2 at least 10 um wide, about 0.2 ohm with its vias and 10 fF, and the testbenches hold it as those two values (lna_pad in circuits/lna.spice). The chip's supply clamp between vdd and gnd completes the ESD path, since neither cell has one. The cell adds 80.2 to 86.5 fF at the pad over the five corners (esd_cap row of `signoff run signoff/rf_esd.toml`), which the input match is centred around.

Each coil is modelled as its inductance in series with 2 pi 5.2 GHz L / 8 (circuits/coil_q8.spice), and the same resistance sets its DC drop. The Q of 8 thus holds at 5.2 GHz only and rises in proportion to frequency. The coils that every binding row tolerates are given under Coil tolerance below.

## Operating conditions

| Condition | Range | Typical |
|---|---|---|
| Supply vdd | 1.35 to 1.65 V | 1.5 V |
| Supply rise time from 0 V | 1 us or slower | 1 us |
| Temperature | -40 to 85 C | 27 C |
| Reference current into iref | 250 uA, constant over temperature | 250 uA |
| Source and load | 50 ohm | 50 ohm |
| Band | 5.1 to 5.3 GHz | 5.2 GHz |
| Logic pins en and gain, high | 1.08 to 1.32 V | 1.2 V |
| Logic pins en and gain, low | 0 V | 0 V |

A supply that rises faster can take Q2 above 1.3 V, because its base follows the supply only through Rcb and Ccb. A 20 ns ramp fails the vce_peak row.

In every testbench the supply is driven from its EMF through 1 ohm in series with 1 nH, and the reference source has 200 kohm and 0.2 pF across it. The noise figure is referred to a source at 290 K whatever the corner's temperature.

The corners are tt (1.5 V, 27 C), slow_cold and slow_hot (ss, wcs resistors, capacitors and HBTs, 1.35 V, -40 C and 85 C), and fast_cold and fast_hot (ff, bcs, 1.65 V, -40 C and 85 C). There is no trim, so every figure is untrimmed.

## Absolute maximum ratings

Beyond these limits the core may break down or its wiring may wear out early. Each rating holds with the other conditions in their operating ranges, and the figures of Results hold only within the operating conditions above.

<!-- absolute maximum ratings: written by doc/ratings_table.py from runs/ratings.txt and the tone-sweep records -->
| Parameter | Maximum | Criterion | Worst figure at the maximum; first miss above it | Run |
|---|---|---|---|---|
| Supply vdd | 1.95 V | With en high, highest Vce of Q1 and Q2 over the supply ramp, with the reference current before, with or after it or absent, at most BVCEO, 1.4 V | highest Vce 1.346 V (fast_hot); highest Vce 1.443 V at 2.05 V (fast_hot) | `make ratings` (ramp bench at 1.65 to 2.05 V, tt, slow_cold, slow_hot, fast_cold, fast_hot) |
| RF input power at rfin, 5.2 GHz, high gain | -22 dBm | Vce of Q1 and Q2 at most BVCEO, 1.4 V, reverse Vbe of Q1 and Q2 at most BVEBO, 1.0 V, Q2's mean base current positive and the core current at most 9 mA | Q2 Vce 1.300 V (fast_cold); Q2 Vce 1.417 V at -20 dBm (fast_cold) | `make tone-sweep` (tt, slow_cold, slow_hot, fast_cold, fast_hot) |
| RF input power at rfin, 5.2 GHz, low gain | -10 dBm | Vce of Q1 and Q2 at most BVCEO, 1.4 V, reverse Vbe of Q1 and Q2 at most BVEBO, 1.0 V, Q2's mean base current positive and the core current at most 9 mA | core current 8.833 mA (fast_cold); core current 10.639 mA at -8 dBm (fast_cold) | `make tone-sweep`, low gain (tt, slow_cold, slow_hot, fast_cold, fast_hot) |
| Reference current into iref | 460 uA | Core current at most 9 mA, the current to which the drawn wiring is sized at the kit's current densities, and at most 500 uA in the mirror's paths | 9 mA at 467.7 uA (slow_cold) | `make ratings` (ratings bench, tt, slow_cold, slow_hot, fast_cold, fast_hot) |
| Junction temperature | 105 C | The kit's current densities of the wiring, which hold for 11 years at 105 C | core current 4.953 mA (fast_cold), highest Vce 0.881 V (fast_cold) up to 105 C | `make ratings` (ratings bench, tt, slow_cold, slow_hot, fast_cold, fast_hot) |
<!-- end of the written table -->

The table is written into this page by doc/ratings_table.py, which `make ratings` and `make tone-sweep` run after their records, so a re-run refreshes it. Every figure in it is from the extracted core. The criteria are the least values that the kit rates for npn13G2 in its process specification (section 3.1, measured on a single emitter): BVCEO 1.4 V (1.6 V typical), BVCBO 3.8 V, BVEBO 1.0 V and at most 3.5 mA per emitter. The wiring's criterion is the kit's current density for metal and vias (section 2.15), which holds for 11 years at 105 C. The kit extracts its temperature coefficients from -40 to 125 C (section 1.2) and gives no other temperature rating.

- Supply. Q2's base follows vtank, so a higher supply lands on Q1, and its Vce is highest when the reference current is late or absent and only the bleed and the standby holder hold the middle node. The ramp bench of signoff/lna.toml, run at supplies from 1.65 to 2.05 V by `make ratings`, reads its vce_peak over its four runs, the one with the reference network open among them, against BVCEO at every corner. The specification's own row holds vce_peak to 1.3 V at the operating supplies only. In standby Q1's Vce passes BVCEO below 1.95 V at the hot corners, because the holder keeps mid a Vbe under cbase, which follows the supply, so the supply rating holds with en high only.
- RF input power. `make tone-sweep` steps a 5.2 GHz tone from -40 to 0 dBm at the five corners, which span the operating supply and temperature. The rating is the highest step at which every criterion in the table holds at every corner, at that step and every step under it.
- Q2's criterion. Q2's base is held by Rcb (1 kohm) to vtank and by Ccb (6 pF, about 5 ohm at 5.2 GHz) to ground, and its emitter is fed by Q1's collector, so its breakdown voltage lies between BVCEO and BVCBO. The kit rates breakdown only with the base open (BVCEO) or the emitter open (BVCBO), and we hold Q2 to BVCEO as we hold Q1, the lower bound. The sweep's mean base current is the only evidence, and it settles nothing. In high gain at fast_cold, the corner with the most gain and the highest Vce, Q2's base current rises by 1.5% between -22 and -20 dBm while the core current rises by 3.1%, as its peak Vce goes from 1.300 to 1.417 V (runs/tone_sweep.txt). It never falls, so the sweep shows no avalanche that it can tell apart from the bias moving with the drive. From -18 dBm the forward current of Q2's base-collector junction, saturated at the bottom of the swing, grows into the mean (up to 516 uA at 0 dBm, fast_hot) and hides any avalanche, so the sweep cannot show that Q2 survives the 1.7 to 2.4 V peaks of a -10 dBm tone in high gain. The mean never turns negative, so Rcb never carries a net reverse current that would lift Q2's base.
- Low gain and a strong blocker. In high gain at -10 dBm Q2's peak Vce is 1.72 V (slow_hot) to 2.41 V (fast_cold), above BVCEO at every corner (runs/tone_sweep.txt). In low gain three of Q2's four units are off and the dump units carry their share of the current into vtank, so the collector swings about 11.5 dB less. At -10 dBm, the low-gain rating, Q2's peak Vce is at most 1.272 V and Q1's at most 0.961 V, and the core current at most 8.833 mA (fast_cold), under the 9.0 mA to which the wiring is sized. At -8 dBm the core current at fast_cold reaches 10.64 mA, so that step is not rated (runs/tone_sweep_low.txt). At 0 dBm the core current reaches 20.0 mA and Q2's Vce 1.850 V at fast_cold. Both ratings are read with the ESD cell at the pad.
- Reference current. The mirror sets about 20 times the reference current into Q1, and the drawn wiring is sized for 9.0 mA into the core and 0.5 mA in the mirror's paths (doc/layout.md). The ratings bench (benches/ratings.sp) sweeps the reference current from 0 to 1 mA at each corner's supply. The core current reaches 9.0 mA at 467.7 uA at slow_cold, the least of the five corners, and at 482.1 uA at slow_hot, the most, so the rating is 460 uA. At the rating every emitter of Q1 and Qref carries about 0.23 mA, far under the kit's 3.5 mA.
- Junction temperature. The ratings bench sweeps the temperature from -40 to 150 C at 250 uA, and the mirror holds the core current near its value at 27 C, so the limit at 105 C is the wiring's life, not the bias. The transistors' self-heating is on in every run, and at tt it moves Vce by 1.3 mV (runs/selfheat_tt.txt, schematic).

- ESD. rfin is protected by rf_esd at the pad (Pins). The kit gives no ESD rating for diodevdd_2kv or diodevss_2kv in the documents on this machine. Its layout rules (SG13G2 Layout Rules, section 6.8, ESD Protection Devices) refer to the ESD documents for the protection level, and those are not part of the kit. The 2kv in the cells' names is not a rating, and no HBM pulse was simulated. Neither cell holds a supply clamp, so the chip's own clamp between vdd and gnd must complete the path of a zap that enters rfin through diodevdd or leaves through diodevss. The other pins reach no pad and have no ESD device.
- rfin's DC range and the input power that a powered-down core carries are not rated yet. benches/rfin_dc.sp sweeps rfin beyond both rails with the supply at 1.65 V, at 0 V and floating, and benches/rfin_tone.sp drives a 5.2 GHz tone into the powered-down core, both at the five corners by `make rfin-ratings`, but the record runs/rfin_ratings.txt has not been completed (signoff/pending, rfin_ratings).

No latch-up or storage rating is given, since no run and no figure of the kit covers them here.

## Results

Every figure in this table but the last row is from `signoff run signoff/lna.toml`, in which every testbench simulates Magic's capacitance extraction of the drawn core (build/gds/lna_core.gds from `make gds`) with the three coils, and the ESD cell rf_esd on its own extracted netlist with its route. The last row is the transistors' two-tone from `make twotone` (runs/twotone.txt), on the extraction of the core before it gained its modes, emitter ballasts and ESD cell, since that record has not been run again. The worst corner is the corner that comes closest to the limit. The limits are the specification's, and the last row's aim is the design's own.

| Row | Limit | tt | Worst | Worst corner | Netlist |
|---|---|---|---|---|---|
| S21, 5.1 to 5.3 GHz (s21) | at least 11 dB | 16.61 dB | 14.72 dB | slow_hot | extracted |
| S11, 5.1 to 5.3 GHz (s11) | at most -8 dB | -14.80 dB | -12.67 dB | fast_cold | extracted |
| S22, 5.1 to 5.3 GHz (s22, stretch) | at most -10 dB | -16.60 dB | -10.49 dB | slow_hot | extracted |
| Noise figure, 5.1 to 5.3 GHz (nf) | at most 4.0 dB | 1.66 dB | 2.38 dB | slow_hot | extracted |
| Noise figure at tt (nf_typical, stretch) | at most 3.0 dB | 1.66 dB | | tt only | extracted |
| Rollett K, 0.1 to 15 GHz (rollett_k) | above 1 | 6.95 | 6.43 | fast_cold | extracted |
| \|Delta\|, 0.1 to 15 GHz (delta) | below 1 | 0.966 | 0.971 | slow_cold | extracted |
| Supply rejection, 10 MHz to 1 GHz (psrr) | at least 30 dB | 42.9 dB | 41.4 dB | slow_hot | extracted |
| Supply power at tt (power) | at most 12 mW | 7.66 mW | | tt only | extracted |
| Supply filter drop (filter_drop) | at most 60 mV | 21.2 mV | 22.8 mV | slow_cold | extracted |
| Highest Vce during a 1 us supply ramp (vce_peak) | at most 1.3 V | 0.834 V | 1.054 V | fast_hot | extracted |
| Bias settling after the ramp (settle) | at most 10 us | 0.0007 us | 0.0011 us | fast_cold | extracted |
| Gain of a -30 dBm tone at tt (function_typical) | at least 11 dB | 16.70 dB | | tt only | extracted |
| Gain of a -30 dBm tone (function) | at least 11 dB | 16.70 dB | 14.93 dB | slow_hot | extracted |
| S21 over 16 mismatch samples (s21_mismatch) | at least 11 dB | | 16.24 dB | tt, sample 12 | extracted |
| Supply power over 16 mismatch samples (power_mismatch) | at most 12 mW | | 8.22 mW | tt, sample 2 | extracted |
| IIP3 of the model, worst corner (iip3) | at least -14 dBm | -2.77 dBm | -3.51 dBm | slow_hot | model |
| Model S21 against the transistors at 5.2 GHz (model_s21) | within 0.5 dB | 0.07 dB | 0.31 dB | fast_cold | model against extracted |
| IIP3 of the transistors, worst corner and spacing (no row, aim in signoff/pending) | at least -4 dBm (aim) | -2.74 dBm (10 MHz) | -4.07 dBm, aim missed | slow_cold, 1 MHz | extracted, core before the modes and the ESD cell |

The two model rows come from the model testbench of the same run, which simulates the Verilog-A model (lna_va, with the same ESD cell and route) beside the extracted core at each corner. The run's verdict is SIGNOFF OPEN. Every row is met, the stretch rows included, and the one open item is the planted fault no_bleed, which the run does not catch (Open items below). The transistors' intercept is read with tones 1, 10 and 100 MHz apart at -30 dBm per tone, and its level check against -40 dBm holds at the worst case. Its aim of -4 dBm gates nothing and is listed in signoff/pending as iip3_narrow_spacing.

The supply current at each corner is the power row's figure (ramp.power_mw, after the supply ramp with the reference current arriving with the supply) over that corner's supply. It includes the 250 uA reference and every bias branch. The figures are from `make supply-current` (runs/supply_current.txt), which runs `signoff sim signoff/lna.toml ramp --corner CORNER --samples 0 -j 1` on the extracted core at each corner. The power row itself holds at tt only.

| Corner | Supply | Temperature | Power | Supply current |
|---|---|---|---|---|
| tt | 1.5 V | 27 C | 7.66 mW | 5.10 mA |
| slow_cold | 1.35 V | -40 C | 6.86 mW | 5.08 mA |
| slow_hot | 1.35 V | 85 C | 6.69 mW | 4.96 mA |
| fast_cold | 1.65 V | -40 C | 8.46 mW | 5.13 mA |
| fast_hot | 1.65 V | 85 C | 8.55 mW | 5.18 mA |

The power is taken at the vdd pin, which sits 1 ohm times the current below the testbench's EMF, so the EMF's own current, which the record also gives, is about 0.02 mA higher at every corner.

The following figures are not rows of the specification. Each is from the extracted core. The noise-parameter runs print their figures and keep no record in runs/. `make tone-sweep`, `make ratings`, `make leads` and `make coil-tolerance` keep theirs.

| Figure | tt | Other corners | Run |
|---|---|---|---|
| Fmin at 5.2 GHz | 1.61 dB | 2.25 dB at slow_hot | `signoff sim signoff/lna.toml noiseparams --corner CORNER --samples 0 -j 1` |
| Zopt at 5.2 GHz | 40.9 + j0.9 ohm | 35.2 - j2.6 ohm at slow_hot | the same noiseparams runs |
| Rn at 5.2 GHz | 7.6 ohm | 9.6 ohm at slow_hot | the same noiseparams runs |
| Maximum available gain at 5.2 GHz | 16.88 dB | 15.39 dB at slow_hot | `python -m ovafront circles` on the sp and noiseparams runs of the corner, as `make circles` runs it at tt |
| NF with a conjugate-matched source at 5.2 GHz | 1.63 dB | 2.26 dB at slow_hot | the same circles runs |
| Input 1 dB compression point, high gain | -14.05 dBm | -14.16 dBm at slow_cold, -13.61 dBm at slow_hot, -14.30 dBm at fast_cold, -13.63 dBm at fast_hot | `make tone-sweep` (runs/tone_sweep.txt) |
| Output 1 dB compression point, high gain | 1.66 dBm | 1.71 dBm at slow_cold, 0.33 dBm at slow_hot, 2.82 dBm at fast_cold, 1.89 dBm at fast_hot | `make tone-sweep` (runs/tone_sweep.txt) |
| Input 1 dB compression point, low gain | -9.57 dBm | -12.22 dBm at slow_cold, -11.66 dBm at slow_hot, -5.13 dBm at fast_cold, -4.67 dBm at fast_hot | `make tone-sweep`, low gain (runs/tone_sweep_low.txt) |
| Output 1 dB compression point, low gain | -5.44 dBm | -7.92 dBm at slow_cold, -9.19 dBm at slow_hot, 0.33 dBm at fast_cold, -0.76 dBm at fast_hot | `make tone-sweep`, low gain (runs/tone_sweep_low.txt) |
| NF, 5.1 to 5.3 GHz, with the wiring resistance at typical via resistance | 1.70 dB | 2.44 dB at slow_hot | `make leads` (runs/leads.txt) |
| NF, 5.1 to 5.3 GHz, with the wiring resistance at highest via resistance | 1.73 dB | 2.48 dB at slow_hot | `make leads` (runs/leads.txt) |
| Supply filter drop with the wiring resistance at highest via resistance | 22.8 mV | 24.4 mV at slow_cold | `make leads` (runs/leads.txt) |
| Core area, bounding box | 96,476 um2 (482 by 200 um) | | `signoff run signoff/lna_core.toml` |
| Coil tolerance with every binding row met, tt and slow_hot | the three coils moved together by up to 30 % in every sign combination at Q 8, or each coil or all three at Q 6 or 10 at their values | | `make coil-tolerance` (runs/coil_tolerance.txt) |

The extraction holds capacitance only. The wiring resistance in the `make leads` rows is the path table that layout/lna_core.py writes beside the GDS, put in series at each path's node of the extraction (doc/layout.md, Wiring). Every binding row holds there at the five corners.

The drawn core has zero DRC errors in the kit's deck and an LVS match in `signoff run signoff/lna_core.toml`, whose verdict is SIGNOFF PASS. Antenna rules were not run, and density rules run only on cells with density = true, which no cell here sets. The wide-metal space rules are an open item (kit_wide_space below). Most of the core's area is the supply filter's 95 pF. doc/layout.md describes the floorplan.

![Drawn core](plots/lna_core_layout.png)

The layout picture is rendered by `make layout-plot` (layout/plot.py) from build/gds/lna_core.gds, the drawn layout itself. The dashed box round the transistor column is drawn again at about four times the scale below it, with each unit named from the placement of layout/lna_core.py (Q1's four units and Qref's two in the left column between two dummies, Q2's four in the right). Every port is marked where it is labelled, and the legend gives the label's layer.

## Modes

Two pins from the radio's 1.2 V logic switch the core between three modes. In low gain three of Q2's four units switch off and a dump group of three nine-emitter units takes their share of Q1's current into vtank, so the collector current that reaches the load falls by about 12 dB while Q1, its input match and its noise stay as they are. Each switched group of bases is the output of an inverter between cbase and mid with its own 2 pF to gnd, and an off group's bases are tied to mid, never to gnd. Every Q2 and dump unit has a 20 ohm emitter ballast, so the split follows the ballasts more than the units' area spread. In standby the mirror node is pulled to gnd, the bleed opens, Rcb stays connected and a holder of under 1 uA keeps the middle node under cbase, so neither transistor sees more than 1.3 V. The decoder and every switch are thick-oxide MOS devices powered from vdd (circuits/mode_control.spice, circuits/cascode.spice, circuits/mirror_bias.spice).

| Mode | en | gain | S21, least over 5.1 to 5.3 GHz | NF, greatest over 5.1 to 5.3 GHz | Supply |
|---|---|---|---|---|---|
| high gain | 1 | 1 | 16.61 dB at tt, 14.72 dB at slow_hot | 1.66 dB at tt, 2.38 dB at slow_hot | 7.66 mW at tt |
| low gain | 1 | 0 | 5.04 dB at tt, 3.26 dB at slow_hot | 5.99 dB at tt, 7.32 dB at slow_hot | Q1's bias as in high gain, not measured on its own |
| standby | 0 | any | | | 0.39 uA at tt, 0.73 uA at fast_cold |

Every figure of this section is from `signoff run signoff/lna.toml` on the extracted core with the ESD cell, in the benches sp_modes, noise_low, tone_low, standby, modes and bad_inputs. Their rows are the project's own and are not locked. Each bench drives en and gain through 1 kohm from 1.2 V and 0 V sources.

| Pin | Threshold | Floating | Pull | Current against the pull |
|---|---|---|---|---|
| en | 0.50 to 0.59 V over the corners (vthen in runs/model.txt) | standby | to gnd, three long NMOS in series | 0.21 to 0.73 uA with en at 1.2 V (fast_cold highest) |
| gain | 0.48 to 0.59 V (vthgain in runs/model.txt), gated by en | high gain | to vdd, a long PMOS that is off in standby | 0.19 to 0.67 uA with gain at 0 V and en high (fast_cold highest) |

The pins see thick-oxide gates only, so a pin driven to 1.32 V or left floating draws no more than its pull. The thresholds are where the decoding crosses half the supply in the model bench's sweep of mode_control alone at each corner (`make model-record`). The input stages are ratioed so that 1.08 V switches them at slow_cold, and the bad-input bench drives both pins to 1.32 V.

### Low gain

| Row | Limit | tt | Worst | Worst corner |
|---|---|---|---|---|
| Gain step, high-gain less low-gain S21, 5.1 to 5.3 GHz | 10 to 13 dB | 11.57 to 11.59 dB | 11.46 to 11.67 dB | slow_hot, fast_cold |
| Gain step over 16 mismatch samples at tt | 10 to 13 dB | | 11.04 to 11.89 dB | samples 6 and 12 |
| S11, 5.1 to 5.3 GHz | at most -8 dB | -14.67 dB | -12.22 dB | fast_cold |
| Rollett K, 0.1 to 15 GHz | above 1 | 35.8 | 33.1 | slow_cold |
| \|Delta\|, 0.1 to 15 GHz | below 1 | 0.966 | 0.971 | slow_cold |
| NF, 5.1 to 5.3 GHz | at most 9 dB | 5.99 dB | 7.32 dB | slow_hot |
| Q2's highest Vce under a -13 dBm tone | at most 1.3 V | 1.022 V | 1.148 V | fast_cold |
| Core current under a -13 dBm tone | at most 9.0 mA | 6.08 mA | 7.03 mA | fast_cold |
| Busiest unit's current under a -13 dBm tone | at most 2.5 mA | 1.58 mA | 1.81 mA | fast_cold |
| Highest reverse Vbe under a -13 dBm tone | at most 0.8 V | 0.088 V | 0.090 V | slow_hot |

The low-gain NF rises by the partition noise of the steered current. The -13 dBm tone raises the core current by rectification, and the wiring is sized for 9.0 mA into the core and 2.5 mA in each unit (doc/layout.md).

### Standby and mode changes

| Row | Limit | tt | Worst | Worst corner |
|---|---|---|---|---|
| Current into vdd in standby, reference network disconnected | at most 1 uA at tt, 10 uA at every corner | 0.39 uA | 0.73 uA | fast_cold |
| Q1's collector current in standby, reference flowing | at most 1 uA | 0.00003 uA | 0.00012 uA | slow_hot |
| Q2's collector current in standby, reference flowing | at most 1 uA | 0.23 uA | 0.44 uA | fast_cold |
| Highest Vce of Q1 and Q2 over a power-up in standby, reference disconnected and flowing | at most 1.3 V | 0.971 V | 1.228 V | fast_hot |
| Turn-on, en rising with the reference flowing, to the gain of a -30 dBm tone within 1 dB | at most 1 us | 0.106 us | 0.127 us | slow_hot |
| Turn-off, en falling with the reference stopping, to a vdd-pin current under 10 uA | at most 1 us | 0.058 us | 0.080 us | slow_hot |
| Gain change either way, to the gain of a -30 dBm tone within 1 dB | at most 1 us | 0.046 us | 0.078 us | slow_hot |
| Highest Vce of any HBT over every mode and change, -30 dBm tone | at most 1.3 V | 0.986 V | 1.244 V | fast_hot |
| Highest reverse Vbe over every mode and change | at most 0.8 V | 0.098 V | 0.127 V | slow_hot |
| Widest spread of any MOS node to gnd over every mode and change | at most 3.3 V | 1.66 V | 1.82 V | fast_cold |

With the reference still flowing in standby, its 250 uA is sunk to gnd by the mirror's pull-down. The stress rows hold at tt with 1.35 and 1.65 V as well (Vce at most 1.128 V, at 1.65 V). 3.3 V is the supply for which the kit offers its thick-oxide devices (the README of the IHP SG13G2 open-source PDK, section SG13G2 Process Node).

### Bad inputs

The bad-input bench ramps the supply over 5 to 6 us with en floating, with gain floating, with en toggling every 200 ns through the ramp, with the reference arriving 20 us after the supply, and with both pins at 1.32 V. Each case ends in its defined mode (standby for a floating en, high gain for the rest) at every corner. Over the cases the highest Vce is 1.239 V (fast_hot), the highest reverse Vbe 0.205 V (slow_hot) and the widest MOS spread 1.81 V (fast_cold).

## Coil tolerance

Lg, Le and Ld are the user's parts. `make coil-tolerance` runs the sp and noise testbenches on the extracted core with the ESD cell at tt and at slow_hot, the worst corner for S21, S11 and NF, with the coils moved from the values above (runs/coil_tolerance.txt). Each variant runs in its own copy of the project with its own circuits/coils.spice. These were run, and nothing else:

- each coil alone at plus and minus 10 %;
- each coil alone, and all three together, at a Q of 6 and of 10, which a copy of coil_q8 takes as a parameter of its series resistor;
- all eight sign combinations of the three coils moved by the same step, at 10, 20, 30 and 40 %.

No mixed step was run, such as Lg moved by 30 % with Le at its value, and Q and value were not varied together. The worst combination of a step is, for each row and corner, the one of its eight that leaves the least margin to the row's limit. At 10 % it is the combination that the coils moved alone predict for S11, NF, Rollett K and |Delta|, each coil on the side that lowered the margin. The prediction fails for S21 at tt at every step, where Lg low is worse than Lg high, and at slow_hot from 30 %, where Ld low is worse than Ld high.

Every binding row holds at tt and slow_hot in every sign combination of the three coils moved by 10, 20 or 30 % together at a Q of 8 (Lg 0.84 to 1.56 nH, Le 0.21 to 0.39 nH, Ld 1.4 to 2.6 nH at 30 %), with each coil alone at 10 %, and with any one coil, or all three, at a Q of 6 or of 10 at their values. This table gives the worst figure over tt and slow_hot at each step.

| Row | Limit | Nominal coils | 10 % | 20 % | 30 % | 40 % | Worst combination |
|---|---|---|---|---|---|---|---|
| S21 | at least 11 dB | 14.72 dB | 13.94 dB | 13.05 dB | 11.02 dB | 8.33 dB, missed | slow_hot, Lg and Le high, Ld high to 20 % and low from 30 % |
| S11 | at most -8 dB | -13.40 dB | -11.50 dB | -9.79 dB | -8.28 dB | -6.91 dB, missed | slow_hot, all three low |
| NF | at most 4.0 dB | 2.38 dB | 2.47 dB | 2.58 dB | 2.70 dB | 2.84 dB | slow_hot, Lg and Le high, Ld low |
| Rollett K | above 1 | 6.95 | 6.65 | 6.38 | 6.14 | 5.91 | tt, Lg low, Le and Ld high |
| \|Delta\| | below 1 | 0.9658 | 0.9659 | 0.9660 | 0.9661 | 0.9661 | tt, Le high |

At 40 % the binding rows fail in two ways. S21 falls below 11 dB with Le high and Ld low (8.80 and 9.02 dB at tt, 8.38 and 8.33 dB at slow_hot), since the tank then resonates above the band and Le's feedback lowers the gain further, and at slow_hot also with Lg high and Le and Ld low (10.56 dB). S11 rises above -8 dB with Lg and Le both low (-7.71 dB at tt and -6.91 dB at slow_hot with Ld low as well), and at slow_hot with Lg high and Le and Ld low (-7.84 dB), since Le sets the real part of the input impedance and Lg with the ESD cell's capacitance sets the rest of the match. A Q of 6 on all three coils costs 1.07 dB of S21 and 0.24 dB of NF at slow_hot (13.66 dB and 2.62 dB), and a Q of 10 gains 0.68 dB and 0.14 dB.

The stretch row S22 depends almost only on Ld. With the nominal coils it meets at both corners (-16.60 dB at tt, -10.49 dB at slow_hot). Ld 10 % high makes it miss at both (-9.31 dB at tt, -6.48 dB at slow_hot), and Ld 10 % low meets at both (-10.70 dB at tt, -16.85 dB at slow_hot). A Q of 10 on Ld keeps it met at tt (-14.27 dB) and misses at slow_hot (-9.60 dB).

These runs cover tt and slow_hot only. Rollett K is least at fast_cold and |Delta| greatest at slow_cold, where the coils were not moved. Over the 40 % step |Delta| moves by less than 0.001 at either corner, since its largest value lies at the bottom of the 0.1 to 15 GHz sweep, where the coils' reactance is small.

## Model

model/lna_core.va is a Verilog-A model of the core, compiled with OpenVAF (`make model`). Its wrapper subcircuit is lna_core_va (model/lna_core_va.spice), and model/lna_va.spice wraps it with the three coils of circuits/coils.spice and the ESD cell and route of circuits/lna.spice, the same files that the transistor testbenches use. The model bench gives rf_esd the same extracted netlist in both decks, so the ESD cell is no part of the model's error. The model holds:

- the input network: Cdc, Cex, Q1's base resistance rb, its emitter resistance re and Cpi;
- Q1's collector current ic = ic0 + gm v + g2 v^2 + g3 v^3, with v the intrinsic base-emitter voltage less its operating point, delayed by Q1's excess phase (tau1), and a base current of ic over beta;
- Q2 as a junction at its own bias with Cpi2 and the mid node, behind the parallel of the 20 ohm emitter ballasts of the units that are on (re2 in high gain, re2lg in low gain), the cascode base bias (Rcb, Ccb), Q2's base-collector and collector-substrate depletion charges, fitted at the corner's temperature, the rest of its output capacitance and its output conductance, the tap C1, C2 and the tank shunt rq from coll to vtank, at Rq's value at the corner;
- the base feed Rfeed and a DC-correct mirror, with Qref as a junction behind Rcomp and the ballast, and Cm with its series resistor;
- the supply filter, and the wiring capacitance of the extraction lumped onto these nets;
- a series noise voltage and a correlated shunt noise current at rfin, from Fmin, Zopt and Rn fitted at the core's own input with Le and Ld noiseless and without Lg, so that no coil's noise is counted twice.

The model has the core's pins en and gain, last in the port lists of lna_core_va and lna_va as in lna_core and lna. A floating en gives standby and a floating gain gives high gain, as in the core:

- en is pulled to gnd and gain to vdd (with en high) through resistances that draw mode_control's own pin currents, under 1 uA.
- Each pin is decoded by a logistic step about the threshold of mode_control at the corner, with the same 10 to 90 % width.
- In low gain Q2 passes the share sharelg of its emitter current to coll and the rest to vtank, and its junction takes the area of the units that are on (area2lg, 37 of 40 emitters). The collector admittance of the one Q2 unit left on and the three switched off, and the off units' capacitance at mid, replace those of high gain.
- In standby iref is pulled to gnd, the bleed opens and a holder sinks mid, so Q1 and Q2 carry no current and the supply current is the core's own. Q1's cubic is continued as an exponential more than 24 mV under its operating point, so that its current falls to zero there.

At each corner the model testbench (benches/model.py, bench model of signoff/lna.toml) runs the extracted core's operating point, the core's passives at their drawn sizes, Q1, Q2 and Qref units at that operating point, an isothermal sweep of a Q1 unit for gm, g2 and g3 at its intrinsic junction, and the noise-parameter tool at the core's input. For the modes it also runs the core's operating point in low gain and in standby, a sweep of mode_control alone, Q2's units at their low-gain bias, and the cascode block with its base bias in either gain. sharelg is the ratio of that block's collector current at 5.2 GHz in low gain to high gain, with Q1 driven at its base, because the switched bases' own RF swing moves the share by about 0.2 dB against the DC one at tt. It writes the parameters into its run folder (model_params.spice and model_params.json), so that the model reproduces the core's own operating point exactly, and then simulates the model against the extracted core in the same run, in high gain and in low gain (s21_error_low_db).

| Corner | gm (S) | g2 (A/V2) | g3 (A/V3) | beta | ic0 (mA) | rb (ohm) | re (ohm) | Cpi (fF) | Cmu (fF) | Rn (ohm) | re2 (ohm) | sharelg | vthen (V) | vthgain (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.174 | 3.04 | 32.2 | 799 | 4.84 | 2.62 | 0.71 | 164 | 77 | 8.0 | 5.00 | 0.262 | 0.560 | 0.549 |
| slow_cold | 0.227 | 5.17 | 70.7 | 849 | 4.84 | 2.90 | 0.91 | 200 | 87 | 6.5 | 5.40 | 0.261 | 0.590 | 0.586 |
| slow_hot | 0.141 | 2.04 | 17.9 | 318 | 4.70 | 2.95 | 0.91 | 187 | 89 | 11.6 | 5.26 | 0.265 | 0.538 | 0.522 |
| fast_cold | 0.227 | 5.18 | 70.8 | 2775 | 4.85 | 2.29 | 0.52 | 142 | 68 | 4.9 | 4.75 | 0.259 | 0.565 | 0.562 |
| fast_hot | 0.146 | 2.10 | 18.5 | 1050 | 4.88 | 2.32 | 0.52 | 134 | 68 | 9.5 | 4.61 | 0.262 | 0.495 | 0.476 |

The parameters are from `make model-record` (runs/model.txt), which lists every fitted parameter. re2 is the parallel of the four high-gain ballasts, and the low-gain units' parallel (re2lg) is the same at every corner. The passives that the model takes at their drawn values, rq among them, are in each run's model_params.spice and model_params.json, not in the record. The same record gives the model against the transistors at 5.2 GHz in both gains:

| Corner | S21, extracted | S21, model | Error | Low-gain S21, extracted | Low-gain S21, model | Error | NF at 50 ohm, extracted | NF, model | IIP3, model |
|---|---|---|---|---|---|---|---|---|---|
| tt | 16.71 dB | 16.78 dB | 0.07 dB | 5.14 dB | 5.10 dB | 0.04 dB | 1.629 dB | 1.638 dB | -2.77 dBm |
| slow_cold | 16.88 dB | 16.91 dB | 0.04 dB | 5.31 dB | 5.25 dB | 0.06 dB | 1.401 dB | 1.412 dB | -3.37 dBm |
| slow_hot | 14.95 dB | 14.83 dB | 0.12 dB | 3.48 dB | 3.32 dB | 0.16 dB | 2.336 dB | 2.354 dB | -3.51 dBm |
| fast_cold | 18.12 dB | 18.43 dB | 0.31 dB | 6.46 dB | 6.61 dB | 0.14 dB | 1.063 dB | 1.066 dB | -1.73 dBm |
| fast_hot | 16.51 dB | 16.70 dB | 0.19 dB | 4.91 dB | 4.97 dB | 0.06 dB | 1.813 dB | 1.822 dB | -2.65 dBm |

The IIP3 is read from the worse of the two IM3 products of a two-tone at 5.195 and 5.205 GHz, each tone at -30 dBm of available power, and is given in available input power per tone.

![IIP3 against tone spacing, extracted core and model](plots/twotone.png)

runs/twotone.txt was recorded on the core before it gained its modes, emitter ballasts and ESD cell, and has not been run again since, so the figures of this paragraph and the picture are of that core. The picture is drawn by `make plots` from runs/twotone.txt, which `make twotone` writes from the transistor two-tone on the extracted core and the model's two-tone at each corner, with tones 1, 10 and 100 MHz apart at -30 and -40 dBm per tone. The model reads above the transistors in every case. At 10 MHz it lies within 0.70 dB of them (slow_hot), and with tones 100 MHz apart it reads 1.47 dB above them at slow_cold, a spacing that no row holds. The lowest transistor intercept is -4.07 dBm at slow_cold with tones 1 MHz apart, where the model reads -3.92 dBm. The level check against -40 dBm holds there and at 8 other transistor cases. It misses at fast_hot at every spacing and at 100 MHz at tt, slow_hot and fast_cold, where the -30 dBm reading lies under the -40 dBm one and so errs low. The intercept falls by 0.5 to 4.3 dB from 100 MHz to the worse of 1 and 10 MHz, because the beat between the tones reaches the base through Rfeed and the mirror (doc/notes/base-feed.md, doc/notes/twotone.md).

## Curves

Every curve below is from the extracted core with its three coils, at the corners named in its legend. `make plots` runs the sp, noise and noiseparams_band testbenches one at a time with `signoff sim benches/plots.toml BENCH --corner CORNER --samples 0 -j 1` into build/plots, and doc/plots.py draws the S-parameter, stability, noise and tone-sweep pictures from those runs and from runs/tone_sweep.txt. The limits drawn are read from signoff/lna.limits.toml. `make plots` also runs `make circles` and `make layout-plot` first, so it redraws every picture of this datasheet.

### S-parameters

![S-parameters from 0.1 to 15 GHz](plots/s_parameters.png)

![S-parameters from 4 to 6.5 GHz](plots/s_parameters_band.png)

Both pictures are drawn from the sp.s2p of the sp testbench (`signoff sim benches/plots.toml sp --corner CORNER --samples 0 -j 1`) at tt, slow_hot (the worst corner for S21, S11 and S22) and fast_cold (the corner with the most gain), in high gain. The rows hold over 5.1 to 5.3 GHz only, which is shaded, and their limits are drawn over that band alone. S22 meets its stretch limit at every corner, -10.49 dB at worst (slow_hot). The drawn straps on coll and the cap corners move the tank's centre from about 4.9 to 5.3 GHz, and Rq lowers the tank's Q so that the output stays matched over that spread (doc/notes/s22-stretch.md).

### Stability

![Reverse isolation, Rollett K and |Delta| from 0.1 to 15 GHz](plots/stability.png)

S12, Rollett K and |Delta| are drawn from the same sp.s2p files, over the sp testbench's own sweep of 1490 points from 0.1 to 15 GHz, the span over which the rows rollett_k and delta hold. Their limit, 1 for both, is drawn over that span. K is least at 15 GHz at each corner drawn (6.95 at tt, 7.32 at slow_hot and 6.43 at fast_cold, the least of the five corners), and |Delta| is greatest at 0.1 GHz (0.966, 0.956 and 0.970), where the gain is small and both ports reflect almost fully. Over the five corners |Delta| is greatest at slow_cold (0.971 in Results), which is not drawn. S12 peaks with the tank, at -47.0 dB at tt (5.62 GHz), and the reverse isolation is at least 46.7 dB over the whole span (fast_cold at 5.95 GHz). doc/plots.py prints these figures from the sp runs, and they are not kept in runs/.

### Noise

![Noise figure and Fmin](plots/noise.png)

The NF at 50 ohm is read from the noise.txt of the noise testbench at tt and slow_hot, at 21 points over 5.1 to 5.3 GHz, by the function of benches/post_noise.py that the noise row uses. The testbench covers this band only, so the curve is not drawn wider. Fmin is fitted by `ovafront noiseparams` at 5.1, 5.15, 5.2, 5.25 and 5.3 GHz (the noiseparams_band testbench, benches/noiseparams_band.sh). At 5.3 GHz the tool's own run at 50 ohm gives 1.655 dB at tt and 2.381 dB at slow_hot, the same as the noise testbench (`signoff sim benches/plots.toml noiseparams_band --corner CORNER --samples 0 -j 1`, not kept in runs/).

![Noise and available-gain circles at tt](plots/circles_tt.png)

The circles are drawn by `make circles` from the sp and noiseparams testbenches at tt in high gain (`signoff sim signoff/lna.toml sp --corner tt --samples 0` and the same for noiseparams) at 5.2 GHz. The noise circles lie 0.25, 0.5 and 1 dB above Fmin, and the available-gain circles 0.5, 1 and 2 dB under the maximum available gain. Gamma_opt (0.101 at 174 degrees) and the source reflection for a simultaneous conjugate match (Gamma_MS, 0.172 at 137 degrees) both lie within 0.18 of the centre of the chart, that is near 50 ohm (printed by `make circles`, not kept in runs/).

### Compression

![Gain and output power against input power](plots/tone_sweep_gain.png)

![Vce of Q1 and Q2 and Q2's base current against input power](plots/tone_sweep_vce.png)

Both pictures are drawn from runs/tone_sweep.txt, which `make tone-sweep` wrote from `signoff sim benches/tone_sweep.toml tone_sweep --corner CORNER --samples 0 -j 1` at the five corners on the extracted core with the ESD cell in high gain, with en and gain at 1.2 V. The 5.2 GHz tone steps from -40 to 0 dBm in available input power. The open diamonds are the 1 dB compression points of the record. The gain stays within 0.2 dB of its small-signal value up to -20 dBm, and Q2 starts to saturate at the bottom of the collector swing from -18 dBm (doc/notes/tone-sweep.md). Q2's highest Vce passes BVCEO (1.4 V) from -20 dBm at fast_cold, -18 dBm at slow_cold, -16 dBm at tt and fast_hot and -14 dBm at slow_hot, and stays under BVCBO (3.8 V) up to 0 dBm (2.82 V at fast_cold). Q2's mean base current, from a copy of Rcb in the bench whose ends follow vtank and cbase, stays within 5% of its value at -40 dBm up to -22 dBm and then rises to 160 to 516 uA at 0 dBm, as Q2's base-collector junction conducts at the bottom of the swing.

The same sweep in low gain (`make tone-sweep` with `--at gain_pin=0`, runs/tone_sweep_low.txt, not drawn) starts from 3.5 to 6.5 dB of gain. Q2's highest Vce stays under BVCEO up to -8 dBm at every corner (1.389 V at fast_cold) and reaches 1.23 to 1.85 V at 0 dBm, while the rectified core current climbs to 9.0 to 20.0 mA there. The core current, not Vce, sets the low-gain rating of -10 dBm (Absolute maximum ratings).

## Files for an integrator

`make gds` draws build/gds/lna_core.gds and build/gds/rf_esd.gds, writes rf_esd's extracted netlist beside its GDS, and writes a LEF abstract of each cell into build/lef (layout/lef.py). Each abstract is a CLASS BLOCK whose size is the cell's bounding box, with each port as a PIN on the metal of its label (en and gain included) and every other metal shape as an OBS. The lef check of `signoff run` passes on both cells (lna_core 481.9 by 200.2 um with 10 pins, rf_esd 22.52 by 37.05 um with 3 pins).

`make touchstone` writes one Touchstone file for each corner into build/touchstone (lna_CORNER.s2p). Each holds the S-parameters of the sp testbench from 0.1 to 15 GHz and a noise block with the noise parameters of the noiseparams_band testbench at five frequencies from 5.1 to 5.3 GHz, both on the extracted core with its three coils, the ESD cell and its route, port 1 being the source side of Lg. The files are generated on every run and not kept. README.md says how to use them.

## Open items

signoff/pending lists every open row, tool limit, fault and aim under its key, with its reason. It holds five rows:

- kit_wide_space: the kit's DRC deck writes its wide-metal space rules (M1.e, M1.f, Mn.e, Mn.f) as a space between a metal and the wide part of the same metal, so two wide lines too close on Metal1 or Metal2 give no error. `make rules` (layout/rules.py, run by `make test`) stands in, printing the least margin of each rule on the drawn core and on rf_esd and failing on a negative one.
- wire_resistance: Magic extracts no resistance in the wires to an npn13G2, even with parasitics = "rc" (doc/notes/rc-extraction.md), so the resistance of the base feed, the emitter legs and the collector path is in no signed-off figure. The path table that layout/lna_core.py writes beside the GDS, with its budgets and current densities gated by tests/test_layout.py, and `make leads` (runs/leads.txt) stand in.
- lna:faults:no_bleed: the planted fault no_bleed is not caught on the drawn core. In the ramp's run with the reference network open, vce_peak reads 1.2116 V at fast_hot without the bleed, the highest of the five corners, against the 1.3 V limit, and 1.054 V with it (the faults check of `signoff run signoff/lna.toml`). The standby holder at mid, whose gates sit at vdd in every mode, sinks 0.2 to 0.7 uA and holds Q1 a Vbe under cbase in the bleed's place, so the fault leaves every row met. The design is not weakened to catch it.
- rfin_ratings: the absolute-maximum rows for rfin's DC range and for the input power of a powered-down core are not given yet, since `make rfin-ratings` has not completed its record.
- iip3_narrow_spacing: the transistors' worst IIP3 over the five corners and the three spacings is -4.07 dBm (slow_cold, tones 1 MHz apart, level check held; `make twotone`, runs/twotone.txt), against an aim of -4 dBm with the NF at slow_hot moving by at most 0.1 dB, on the core before the modes and the ESD cell. Rfeed went from 10 to 3.05 kohm over four attempts, which moved the NF at slow_hot from 2.35 to 2.44 dB (doc/notes/base-feed.md). On the core as it is now, single runs of the two-tone bench give -3.63 dBm at slow_cold with tones 1 MHz apart and -3.28 dBm with tones 10 MHz apart (doc/notes/esd.md), but the record has not been run again over every corner, spacing and level, so the aim stays open. It gates nothing.
