# Simultaneous noise and power match

The input stage is sized so that the optimum source impedance for noise and the conjugate of the input impedance both lie near 50 ohm at 5.2 GHz. Q1 is four npn13G2 units of ten emitters (Nx = 10) at about 4.9 mA, with 0.5 pF across its base and emitter. That is the cap_cmim Cex, drawn at 0.46 pF, and about 50 fF that the drawn straps add from base to emit in the extraction at tt (doc/layout.md, Cost of the layout). This note gives the derivation as estimates from Q1's small-signal parameters and checks them against recorded runs at tt. Q1's parameters are those that `make model-record` fits on the extracted core (runs/model.txt). The rows on the schematic with estimated wire loads are from `make schematic-record` (runs/schematic_rows.txt), and the noise parameters on the extracted core are from the noiseparams bench (below).

## Bias and transit frequency

The mirror sets Q1's collector current to 20 times the 250 uA reference. Q2's base sits at vtank, so Q1 gets vtank less Q2's Vbe.

| Quantity | Value at tt | Column of runs/model.txt |
|---|---|---|
| Q1 collector current | 4.93 mA | ic0 |
| gm at Q1's intrinsic junction | 0.177 S | gm |
| Cpi | 165 fF | cpi |
| Cmu | 76 fF | cmu |
| Cex, the device alone | 467 fF | cex |
| Base resistance of the four units | 2.62 ohm | rb |
| Cdc | 4.00 pF | cdc |

From these figures and the 50 fF of straps, gm over the input capacitance gives omega_T / 2 pi of about 117 GHz for Q1 alone (Cpi + Cmu = 0.24 pF) and 37 GHz with Cex and the straps (0.76 pF). Cex therefore takes omega_T down by a factor of three. It lowers the base swing for a given source power, which is what it is there for (IIP3, review finding R3), and it pulls the noise optimum down towards 50 ohm.

With 0.5 pF from Cex and the straps together, four units put the optimum near 50 ohm (see the noise optimum below). The optimum without Cex or with other values of it is not recorded with a command, so no figures for them are given here. The two stay at 0.5 pF together, because R3 asks for the bare exponential to clear the IIP3 limit at fast_cold by 3 dB without credit for Le's feedback, and the NF stays far inside its limit. The note doc/notes/cex-versus-noise.md gives the gain and noise at the design's size.

## Input real part and Le

The real part of the input impedance is about

    Re Zin = omega_T Le + rb + R_Le + R_Lg

with rb the base resistance of the four units in parallel, and the coil losses R = 2 pi 5.2 GHz L / 8 (1.02 ohm for Le and 5.7 ohm for Lg, as circuits/coil_q8.spice models them). Setting omega_T Le to 50 ohm with omega_T of 2 pi 37 GHz gives Le = 0.21 nH.

The design uses Le = 0.25 nH. omega_T Le is then 58 ohm, and with the two coils and rb the formula gives about 68 ohm. S11 at tt is -21.35 dB at worst in band on the schematic with estimated wire loads (runs/schematic_rows.txt) and -21.38 dB on the extracted core (`signoff run signoff/lna.toml`), so the input lies within a reflection of 0.086 of 50 ohm and its real part between about 42 and 59 ohm, under the formula's figure. Part of the difference is the shunt capacitance on rfin and base (50 fF of estimated wire load on the schematic), but how the difference splits is not recorded. Le stays at 0.25 nH, because the real part of the noise optimum below (42.6 ohm at tt) lies in the same range.

## Reactance and Lg

Lg cancels the input reactance at 5.2 GHz:

    omega (Lg + Le) = 1 / (omega C_in) + 1 / (omega Cdc)

with C_in = 0.76 pF (40 ohm) and Cdc = 4 pF (7.7 ohm). This gives Lg + Le = 1.47 nH, or Lg = 1.22 nH. The design uses Lg = 1.4 nH, because the shunt capacitance at the input, which the formula leaves out, raises the reactance to be cancelled. How much it adds is not recorded. Cdc is 4 pF so that its 7.7 ohm is a small part of what Lg must cancel. As an estimate, the 5.7 ohm of loss in Lg in series with the 50 ohm source costs about 0.5 dB of NF (10 log (1 + 5.7 / 50)).

## Noise optimum

The noise parameters come from the noiseparams bench (benches/noiseparams.sh), which runs `python3 -m ovafront noiseparams` on the whole amplifier at 15 source impedances around 50 ohm at 5.2 GHz, with the source resistor at 290 K and a noiseless 50 ohm load, and fits F(Ys). `make circles` runs it at tt on the extracted core with `signoff sim signoff/lna.toml noiseparams --corner tt --samples 0`, beside the sp bench, and `python -m ovafront circles` prints what it reads from the two runs. The slow_hot column is the same pair of runs at slow_hot (`signoff sim signoff/lna.toml noiseparams --corner slow_hot --samples 0 -j 1` and the same for sp), read by the same command. The figures are not kept in runs/, and the other corners were not run.

| Figure, extracted core | tt | slow_hot |
|---|---|---|
| Zopt | 42.6 - j5.3 ohm | 36.0 - j9.1 ohm |
| Gamma_opt | 0.098 at -141 deg | 0.192 at -141 deg |
| Rn | 8.2 ohm | 10.6 ohm |
| Fmin | 1.62 dB | 2.27 dB |
| NF at 50 ohm less Fmin | 0.022 dB | 0.109 dB |
| Source reflection for a simultaneous conjugate match (Gamma_MS) | 0.079 at 165 deg | 0.195 at -157 deg |
| NF at Gamma_MS | 1.64 dB, 0.02 dB above Fmin | 2.28 dB, 0.01 dB above Fmin |
| Available gain at Gamma_opt | 0.03 dB under its maximum of 17.70 dB | 0.01 dB under its maximum of 16.15 dB |

At tt Gamma_opt and Gamma_MS both lie within 0.10 of the centre of the chart, that is near 50 ohm, and the NF at 50 ohm lies 0.022 dB above Fmin. The match is therefore simultaneous. At slow_hot both lie about 0.2 from the centre and within 0.06 of each other, so the match stays simultaneous but away from 50 ohm, and the NF at 50 ohm lies 0.11 dB above Fmin. doc/plots/circles_tt.png shows the noise and available-gain circles at tt on the extracted core.

The feed resistor Rfeed is 3.05 kohm, lowered from 10 kohm for the intercept at narrow tone spacing. On the extracted core that moved the NF at slow_hot from 2.35 to 2.44 dB together with the tank shunt (doc/notes/base-feed.md). At 10 kohm it cost 0.027 dB of NF at slow_hot on the schematic of commit f0d90a6 (runs/r8_feed_noise_slow_hot.txt), a record that was not run again.

## Output tap

The load coil Ld (2 nH, whose Q of 8 gives 520 ohm of parallel loss resistance at 5.2 GHz) resonates with the collector capacitance and the tap. C1 (0.49 pF, coll to rfout) and C2 (0.52 pF, rfout to gnd) present the 50 ohm port to the collector as about 290 ohm in parallel, by an exact series-to-parallel conversion at 5.2 GHz. The high-Q estimate 50 (1 + C2/C1)^2 gives 211 ohm. A 1.5 kohm rppd across the tank (xrq, coll to vtank) brings the tank's own loss to about 390 ohm, nearer the tap's resistance, so the output stays matched over the spread of the tank's centre with the cap corners, and the loaded Q falls. A full match to the tank without the shunt would give more gain and more collector swing than IIP3 allows. doc/notes/s22-stretch.md gives the three attempts that led to these sizes and S22 at each corner on the extracted core.
