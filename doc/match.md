# Simultaneous noise and power match

We size the input stage so that the optimum source impedance for noise and the conjugate of the input impedance both lie near 50 ohm at 5.2 GHz. Q1 is four npn13G2 units of ten emitters (Nx = 10) at about 4.9 mA, with a 0.5 pF cap_cmim Cex across its base and emitter. This note gives the hand derivation and checks each step against a run at tt on the schematic with estimated wire loads.

## Bias and transit frequency

The mirror sets Q1's collector current to 20 times the 250 uA reference. The Vbe of npn13G2 at this density is about 0.80 V at 27 C, and Q2's base sits at vtank, so Q1 gets vtank less Q2's Vbe.

| Quantity | Value at tt | Run |
|---|---|---|
| Q1 Vbe | 0.796 V | match bench |
| Q1 Vce | 0.666 V | match bench |
| Q2 Vce | 0.762 V | match bench |
| Q1 collector current | 4.92 mA | match bench, replica of Q1 at its own Vbe and Vce |
| Supply current | 5.21 mA | match bench |
| fT of Q1 alone | 112 GHz | match bench, h21 at 5.2 GHz |
| fT with Cex (omega_T / 2 pi) | 34.4 GHz | match bench, h21 at 5.2 GHz |

The run is `signoff sim signoff/lna.toml match --corner tt --samples 0` (benches/match.sp). It takes h21 of two replicas of Q1 biased at the amplifier's own Vbe and Vce, one with Cex and one without.

gm is Ic/VT = 4.92 mA / 25.9 mV = 0.19 S. The h21 figures give a total input capacitance of 0.27 pF for Q1 alone and 0.88 pF with Cex. Cex therefore takes omega_T from 2 pi 112 GHz down to 2 pi 34 GHz. It lowers the base swing for a given source power, which is what it is there for (IIP3 at fast_cold, review finding R3), and it pulls the noise optimum down towards 50 ohm.

Cex moves the optimum more than any other size. Scratch copies of the schematic at tt, with Lg and Le left as they are and a noisy 50 ohm load, gave these fits (a 9-point least-squares fit in a scratch script, not the noiseparams bench):

| Cex | Fmin | Zopt | NF at 50 ohm |
|---|---|---|---|
| none | 0.74 dB | 130 + j39 ohm | 1.09 dB |
| 0.3 pF | 1.19 dB | 60 + j11 ohm | 1.23 dB |
| 0.5 pF | 1.58 dB | 43.5 - j3.1 ohm | 1.59 dB |

Without Cex, four units would be too small for a 50 ohm optimum at this current, and about ten units would be needed. With 0.5 pF, four units put the optimum at 50 ohm, at the cost of 0.5 dB of NF against a bare device that is not noise-matched. We keep 0.5 pF, because R3 asks for the bare exponential to clear the IIP3 limit at fast_cold by 3 dB without credit for Le's feedback, and the NF stays far inside its limit. The note doc/notes/cex-versus-noise.md shows what a larger Cex costs.

## Input real part and Le

The real part of the input impedance is about

    Re Zin = omega_T Le + rb + R_Le + R_Lg

with rb about 3 ohm for the four units in parallel, and the coil losses R = 2 pi 5.2 GHz L / 8 (0.98 ohm for Le and 5.7 ohm for Lg). Setting omega_T Le to 50 ohm gives Le = 0.23 nH (printed by the match bench as le_for_50_nh).

We use Le = 0.25 nH. The sp bench at tt gives Zin = 43.8 - j2.3 ohm at the pin (S11 of -21.3 dB worst in band), less than the formula's 64 ohm. About 6 ohm of the difference is the 50 fF of estimated wire load on rfin and base, which shunts the input (a scratch copy of the schematic without those two capacitors read 49.4 ohm). A scratch replica of the four Q1 units with Cex and an ideal 0.25 nH emitter coil reads 49.8 ohm at its base, against 57 ohm for omega_T Le + rb, so the first-order formula itself is about 7 ohm high here. We have not broken the remainder down further. We keep Le at 0.25 nH, because the noise optimum below sits at the same real part.

## Reactance and Lg

Lg cancels the input reactance at 5.2 GHz:

    omega (Lg + Le) = 1 / (omega C_in) + 1 / (omega Cdc)

with C_in = 0.88 pF (34.8 ohm) and Cdc = 4 pF (7.7 ohm). This gives Lg + Le = 1.30 nH, or Lg = 1.05 nH. The shunting wire load raises the reactance to be cancelled, and the run needs Lg = 1.4 nH for Im Zin near zero (-2.3 ohm at 5.2 GHz). Cdc is 4 pF so that its 7.7 ohm is a small part of what Lg must cancel, and Lg near 1.4 nH costs about 0.5 dB of NF through its 5.7 ohm of loss.

## Noise optimum

The noise parameters come from the noiseparams bench (benches/noiseparams.sh), which runs `python3 -m ovafront noiseparams` on the whole amplifier at 15 source impedances around 50 ohm at 5.2 GHz, with the source resistor at 290 K and a noiseless 50 ohm load, and fits F(Ys). Each row is `signoff sim signoff/lna.toml noiseparams --corner CORNER --samples 0`, schematic.

| Corner | Fmin | NF at 50 ohm | NF50 - Fmin | Gamma_opt | Zopt | Rn |
|---|---|---|---|---|---|---|
| tt | 1.52 dB | 1.54 dB | 0.013 dB | 0.079 at -152 deg | 43.4 - j3.2 ohm | 7.7 ohm |
| slow_cold | 1.35 dB | 1.38 dB | 0.037 dB | 0.137 at -145 deg | 39.5 - j6.4 ohm | 6.2 ohm |
| slow_hot | 2.18 dB | 2.27 dB | 0.096 dB | 0.183 at -145 deg | 36.3 - j8.0 ohm | 10.1 ohm |
| fast_cold | 0.96 dB | 0.96 dB | 0.002 dB | 0.040 at 30 deg | 53.5 + j2.2 ohm | 5.8 ohm |
| fast_hot | 1.62 dB | 1.62 dB | 0.002 dB | 0.027 at 162 deg | 47.5 + j0.8 ohm | 9.2 ohm |

At tt the optimum (43.4 - j3.2 ohm) and the input impedance (43.8 - j2.3 ohm) are within 1 ohm of each other, and both lie within 7 ohm of 50 ohm. The match is therefore simultaneous. The noise figure at 50 ohm is within 0.1 dB of Fmin at every corner. `make circles` draws the noise circles and the available-gain circles at tt into doc/plots/circles_tt.png, where Gamma_opt and the source reflection for a simultaneous conjugate match (0.078 at 161 deg) lie next to each other near the centre.

The feed resistor Rfeed (10 kohm rhigh) costs 0.027 dB of NF at slow_hot (runs/r8_feed_noise_slow_hot.txt).

## Output tap

The load coil Ld (2 nH, 520 ohm of loss resistance at 5.2 GHz with its Q of 8) resonates with the collector capacitance and the tap. C1 (0.52 pF, coll to rfout) and C2 (0.62 pF, rfout to gnd) present the 50 ohm port to the collector as about 320 ohm in parallel (exact series-to-parallel conversion at 5.2 GHz; the high-Q estimate 50 (1 + C2/C1)^2 gives 240 ohm). A full match to the tank would give more gain and more collector swing than IIP3 allows. The sp bench at tt then gives S21 of 18.7 dB worst in band and S22 of -13.3 dB.
