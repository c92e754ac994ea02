# The base feed and IIP3 at narrow tone spacing

With Rfeed at 10 kohm the transistors' intercept fell by up to 4 dB when the tones were 1 or 10 MHz apart instead of 100 MHz, and the worst was -6.05 dBm at fast_hot with tones 10 MHz apart (runs/twotone.txt at commit f250fde). The beat between the tones drives Q1's base current at the spacing, and its drop across the base network mixes with the tones in Q1's square-law term. We aimed the worst intercept over the five corners and the three spacings at -4 dBm, with the NF at slow_hot moving by at most 0.1 dB from 2.35 dB. The design now has Rfeed at 3.05 kohm with Rcomp at 61 kohm, and the tank shunt of doc/notes/s22-stretch.md, and it misses that aim by a few hundredths of a dB.

## What the base needs

A scratch probe showed how low the base's impedance at the spacing must be. An ideal 1 uH from the base to a resistor and 100 nF to gnd leaves 5.2 GHz untouched and puts the resistor on the base at the spacing. These runs used scratch copies of the two-tone testbench's deck on the extraction of commit f250fde, with the tank shunt added as an ideal 1.5 kohm and the tap of attempt 2 in doc/notes/s22-stretch.md:

| Probe resistor | slow_hot, 1 MHz | slow_hot, 10 MHz | fast_hot, 10 MHz |
|---|---|---|---|
| none (Rfeed 10 kohm alone) | -5.33 dBm | -5.05 dBm | -4.27 dBm |
| 3 kohm | -3.18 dBm | -3.44 dBm | -2.75 dBm |
| 1 kohm | -1.35 dBm | -1.63 dBm | -2.07 dBm |
| 0.1 ohm | +0.07 dBm | -0.35 dBm | -2.61 dBm |

So the base wants about 2 to 3 kohm or less from DC to 10 MHz. Rfeed injects its noise current 4kT/Rfeed into the base at 5.2 GHz, and no network of resistors and capacitors can be lower at the spacing than its DC resistance while its conductance at 5.2 GHz stays under 1/Rfeed. An inductor could, but a resistor of 2 kohm behind a coil needs about 120 nH before it adds no more noise than 10 kohm, far beyond a coil on the core. An active loop that holds the base at the spacing would need a gain of about 4 at 10 MHz through a current source whose own noise stays near 4kT/10 kohm, and it adds a loop round the RF input. Neither was drawn. A lower Rfeed trades NF for intercept, and the attempts below find how far that trade goes.

## Attempts

Rcomp stays at 20 times Rfeed in every attempt, so the base-current drop is still matched in the reference path. NF is the nf row at slow_hot.

1. The tank shunt alone (ideal 1.5 kohm, scratch copies as above). The collector swing falls by about 15%, which lifts the output-limited corners: fast_hot goes from -6.05 to -4.27 dBm at 10 MHz and -3.68 dBm at 1 MHz. The slow corners stay base-limited, -5.33 dBm at slow_hot with tones 1 MHz apart. NF 2.37 dB.
2. Rfeed lowered with the shunt in place (scratch copies). NF at slow_hot is 2.40 dB at 5 kohm, 2.43 dB at 3.3 kohm and 2.46 dB at 2.5 kohm, so 2.5 kohm already moves it by 0.11 dB. At 3.35 kohm the fifteen cases read -4.20 dBm at worst (slow_cold, 1 MHz).
3. Rfeed of 3.35 kohm drawn. On its extraction, slow_cold at 1 MHz read -4.22 dBm and slow_hot at 10 MHz -4.14 dBm (`signoff sim benches/twotone.toml twotone --corner CORNER --samples 0 -j 1 --at spacing=SPACING --at pin=-30`, reltol 1e-4), and NF 2.43 dB at slow_hot (`signoff sim signoff/lna.toml noise --corner slow_hot --samples 0`).
4. Rfeed of 3.05 kohm drawn, as built. Those two cases read -4.06 and -4.03 dBm with the same commands, and NF at slow_hot is 2.44 dB in `signoff run signoff/lna.toml` at commit 52ff3be, 0.086 dB above the 2.35 dB of commit f250fde.

A smaller Rfeed would buy about 0.1 dB of intercept for each 0.01 dB of NF, and 0.014 dB of the NF allowance is left. The smaller drop also makes the mirror less sensitive to the resistors' mismatch, and the mirror loop keeps more than 90 degrees of phase margin at every corner on the schematic with estimated wire loads (runs/mirror_loop.txt).

## The record

`make twotone` on the core as built, with reltol 1e-6 and vntol 1e-10 (runs/twotone.txt), puts the worst intercept at -4.07 dBm (slow_cold, tones 1 MHz apart), and its level check against -40 dBm holds there. slow_hot reads -3.94 dBm at 1 MHz and -4.06 dBm at 10 MHz. The fall from 100 MHz to the worse of 1 and 10 MHz is 0.5 to 4.3 dB over the corners, against 1.3 to 5.0 dB at commit f250fde, which was read with reltol 1e-4. The model lies within 0.70 dB of the transistors at 10 MHz at every corner. signoff/pending keeps the aim of -4 dBm as iip3_narrow_spacing, since it gates nothing and a lower Rfeed passes the NF allowance.
