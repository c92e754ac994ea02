# Simultaneous noise and power match

The input stage is sized so that the optimum source impedance for noise and the conjugate of the input impedance both lie near 50 ohm at 5.2 GHz, as the source sees them through Lg and the ESD cell rf_esd at the pad. Q1 is four npn13G2 units of ten emitters (Nx = 10) at about 4.8 mA, with about 0.41 pF across its base and emitter. That is the cap_cmim Cex, drawn at 0.36 pF, and about 50 fF that the drawn straps add from base to emit in the extraction at tt (doc/layout.md, Cost of the layout). This note gives the derivation as estimates from Q1's small-signal parameters and checks them against runs at tt. Q1's parameters are those that the model bench fits on the extracted core at tt (`signoff sim signoff/lna.toml model --corner tt --samples 0 -j 1`, its model_params.spice, not kept in runs/).

## Bias and transit frequency

The mirror sets Q1's collector current to 20 times the 250 uA reference. Q2's base sits at vtank, so Q1 gets vtank less Q2's Vbe. Le's DC resistance, which circuits/coil_q8.spice takes equal to its loss at 5.2 GHz, lowers the current by about 2% from the 0.25 nH of the design before the ESD cell.

| Quantity | Value at tt | Parameter of the model bench |
|---|---|---|
| Q1 collector current | 4.84 mA | ic0 |
| gm at Q1's intrinsic junction | 0.174 S | gm |
| Cpi | 164 fF | cpi |
| Cmu | 77 fF | cmu |
| Cex, the device alone | 368 fF | cex |
| Base resistance of the four units | 2.62 ohm | rb |
| Cdc | 4.00 pF | cdc |

From these figures and the 50 fF of straps, gm over the input capacitance gives omega_T / 2 pi of about 115 GHz for Q1 alone (Cpi + Cmu = 0.24 pF) and 42 GHz with Cex and the straps (0.66 pF). Cex lowers the base swing for a given source power, which is what it is there for (IIP3, review finding R3), and it pulls the noise optimum down. The ESD cell's shunt capacitance at the pad raises the real part that Q1 sees from the source, so Cex was made smaller than the 0.5 pF of the design before the cell, to raise the optimum to meet it (doc/notes/esd.md, which gives the NF and S11 at 0.30, 0.36, 0.40 and 0.46 pF and IIP3 at 0.36 and 0.46 pF).

## Input real part and Le

The real part of the input impedance at the core's rfin is about

    Re Zin = omega_T Le + rb + R_Le

with rb the base resistance of the four units in parallel, and the coil loss R = 2 pi 5.2 GHz L / 8 (1.23 ohm for Le, as circuits/coil_q8.spice models it). With omega_T of 2 pi 42 GHz and Le of 0.3 nH, omega_T Le is 79 ohm and the formula gives about 83 ohm. The ESD cell and the route put about 95 fF in shunt at the pad, about 320 ohm, and Lg (1.2 nH, 4.9 ohm of loss) is in series before it. The design's figures are S11 of -14.80 dB at tt and -13.40 dB at slow_hot, at worst in band on the extracted core (`signoff run signoff/lna.toml`), so the input at the source lies within a reflection of 0.18 of 50 ohm at tt. The formula for the real part reads high, as it did before the ESD cell, and how the difference splits between the shunt capacitance at the base and the formula's neglect of Cmu is not recorded.

## Reactance and Lg

Without the ESD cell, Lg would cancel the input reactance at 5.2 GHz by

    omega (Lg + Le) = 1 / (omega C_in) + 1 / (omega Cdc)

with C_in = 0.66 pF (46 ohm) and Cdc = 4 pF (7.7 ohm), which gives Lg + Le = 1.66 nH, or Lg = 1.36 nH. The shunt capacitance of the cell at the pad turns Lg and the cell into an L-section that raises the impedance toward the core, so less Lg is needed. Lg was set with Le and Cex by runs of the sp and noise benches (doc/notes/esd.md) at 1.2 nH. Cdc is 4 pF so that its 7.7 ohm is a small part of what Lg must cancel. As an estimate, the 4.9 ohm of loss in Lg in series with the 50 ohm source costs about 0.4 dB of NF (10 log (1 + 4.9 / 50)).

## Noise optimum

The noise parameters come from the noiseparams bench (benches/noiseparams.sh), which runs `python3 -m ovafront noiseparams` on the whole amplifier, the ESD cell and its route included, at 15 source impedances around 50 ohm at 5.2 GHz, with the source resistor at 290 K and a noiseless 50 ohm load, and fits F(Ys). `make circles` runs it at tt on the extracted core with `signoff sim signoff/lna.toml noiseparams --corner tt --samples 0`, beside the sp bench, and `python -m ovafront circles` prints what it reads from the two runs. The slow_hot column is the same pair of runs at slow_hot (`signoff sim signoff/lna.toml noiseparams --corner slow_hot --samples 0 -j 1` and the sp run of `signoff run signoff/lna.toml`), read by the same command. The figures are not kept in runs/, and the other corners were not run.

| Figure, extracted core | tt | slow_hot |
|---|---|---|
| Zopt | 40.9 + j0.9 ohm | 35.2 - j2.6 ohm |
| Gamma_opt | 0.101 at 174 deg | 0.177 at -168 deg |
| Rn | 7.6 ohm | 9.6 ohm |
| Fmin | 1.61 dB | 2.25 dB |
| NF at 50 ohm less Fmin | 0.023 dB | 0.090 dB |
| Source reflection for a simultaneous conjugate match (Gamma_MS) | 0.172 at 137 deg | 0.216 at 174 deg |
| NF at Gamma_MS | 1.63 dB, 0.03 dB above Fmin | 2.26 dB, 0.02 dB above Fmin |
| Available gain at Gamma_opt | 0.05 dB under its maximum of 16.88 dB | 0.02 dB under its maximum of 15.39 dB |

At tt Gamma_opt lies within 0.11 of the centre of the chart and Gamma_MS within 0.18, and the NF at 50 ohm lies 0.023 dB above Fmin. The NF at the source for a conjugate match lies 0.03 dB above Fmin, so the match is simultaneous to within a few hundredths of a decibel. At slow_hot both lie about 0.2 from the centre, and the NF at 50 ohm lies 0.09 dB above Fmin. doc/plots/circles_tt.png shows the noise and available-gain circles at tt on the extracted core.

The feed resistor Rfeed is 3.05 kohm, lowered from 10 kohm for the intercept at narrow tone spacing. On the extracted core that moved the NF at slow_hot from 2.35 to 2.44 dB together with the tank shunt (doc/notes/base-feed.md). At 10 kohm it cost 0.027 dB of NF at slow_hot on the schematic of commit f0d90a6 (runs/r8_feed_noise_slow_hot.txt), a record that was not run again.

## Output tap

The load coil Ld (2 nH, whose Q of 8 gives 520 ohm of parallel loss resistance at 5.2 GHz) resonates with the collector capacitance and the tap. C1 (0.49 pF, coll to rfout) and C2 (0.52 pF, rfout to gnd) present the 50 ohm port to the collector as about 290 ohm in parallel, by an exact series-to-parallel conversion at 5.2 GHz. The high-Q estimate 50 (1 + C2/C1)^2 gives 211 ohm. A 1.5 kohm rppd across the tank (xrq, coll to vtank) brings the tank's own loss to about 390 ohm, nearer the tap's resistance, so the output stays matched over the spread of the tank's centre with the cap corners, and the loaded Q falls. A full match to the tank without the shunt would give more gain and more collector swing than IIP3 allows. doc/notes/s22-stretch.md gives the three attempts that led to these sizes and S22 at each corner on the extracted core.
