# Simultaneous noise and power match

We size the input stage so that the optimum source impedance for noise and the conjugate of the input impedance both lie near 50 ohm at 5.2 GHz. Q1 is four npn13G2 units of ten emitters (Nx = 10) at about 4.9 mA, with a 0.5 pF cap_cmim Cex across its base and emitter. This note gives the hand derivation and checks each step against a run at tt on the schematic with estimated wire loads.

## Bias and transit frequency

The mirror sets Q1's collector current to 20 times the 250 uA reference. Q2's base sits at vtank, so Q1 gets vtank less Q2's Vbe.

The match bench (benches/match.sp) prints the bias point and takes h21 of two replicas of Q1 biased at the amplifier's own Vbe and Vce, one with Cex and one without. Every figure in this table is from `signoff sim signoff/lna.toml match --corner tt --samples 0`, on the schematic.

| Quantity | Value at tt | Printed as |
|---|---|---|
| Q1 Vbe | 0.796 V | q1_vbe_v |
| Q1 Vce | 0.666 V | q1_vce_v |
| Q2 Vce | 0.762 V | q2_vce_v |
| Q1 collector current | 4.92 mA | replica_ic_ma, replica of Q1 at its own Vbe and Vce |
| Supply current | 5.21 mA | supply_ma |
| fT of Q1 alone | 112 GHz | ft_q1_ghz, h21 at 5.2 GHz |
| fT with Cex (omega_T / 2 pi) | 34.4 GHz | ft_eff_ghz, h21 at 5.2 GHz |

By hand from these figures, gm is Ic/VT = 4.92 mA / 25.9 mV = 0.19 S, and gm over omega_T gives a total input capacitance of 0.27 pF for Q1 alone and 0.88 pF with Cex. Cex therefore takes omega_T from 2 pi 112 GHz down to 2 pi 34 GHz. It lowers the base swing for a given source power, which is what it is there for (IIP3 at fast_cold, review finding R3), and it pulls the noise optimum down towards 50 ohm.

With 0.5 pF, four units put the optimum near 50 ohm (see the noise optimum below). The optimum without Cex or with other values of it is not recorded with a command, so no figures for them are given here. We keep 0.5 pF, because R3 asks for the bare exponential to clear the IIP3 limit at fast_cold by 3 dB without credit for Le's feedback, and the NF stays far inside its limit. The note doc/notes/cex-versus-noise.md gives the gain and noise at 0.5 pF.

## Input real part and Le

The real part of the input impedance is about

    Re Zin = omega_T Le + rb + R_Le + R_Lg

with rb the base resistance of the four units in parallel, and the coil losses R = 2 pi 5.2 GHz L / 8 (1.02 ohm for Le and 5.7 ohm for Lg, as circuits/coil_q8.spice models them). Setting omega_T Le to 50 ohm gives Le = 0.23 nH (le_for_50_nh of the same match run).

We use Le = 0.25 nH. With the match bench's omega_T, omega_T Le is 54 ohm and the two coils add 6.7 ohm, so the formula gives about 61 ohm plus rb. The sp bench at tt gives Zin = 43.4 - j2.5 ohm at 5.2 GHz, read from S11 in the sp.s2p of `signoff sim signoff/lna.toml sp --corner tt --samples 0` (schematic) and interpolated between the two nearest points, with S11 of -21.3 dB worst in band (s11_max_db). Part of the difference is the 50 fF of estimated wire load on rfin and base, which shunts the input, but how the difference splits is not recorded. We keep Le at 0.25 nH, because the noise optimum below sits at the same real part.

## Reactance and Lg

Lg cancels the input reactance at 5.2 GHz:

    omega (Lg + Le) = 1 / (omega C_in) + 1 / (omega Cdc)

with C_in = 0.88 pF (34.8 ohm) and Cdc = 4 pF (7.7 ohm). This gives Lg + Le = 1.30 nH, or Lg = 1.05 nH. The shunting wire load raises the reactance to be cancelled, and the design uses Lg = 1.4 nH, with which Im Zin is -2.5 ohm at 5.2 GHz in the same sp run. Cdc is 4 pF so that its 7.7 ohm is a small part of what Lg must cancel. By hand, the 5.7 ohm of loss in Lg in series with the 50 ohm source costs about 0.5 dB of NF.

## Noise optimum

The noise parameters come from the noiseparams bench (benches/noiseparams.sh), which runs `python3 -m ovafront noiseparams` on the whole amplifier at 15 source impedances around 50 ohm at 5.2 GHz, with the source resistor at 290 K and a noiseless 50 ohm load, and fits F(Ys). Each row is `signoff sim signoff/lna.toml noiseparams --corner CORNER --samples 0`, schematic.

| Corner | Fmin | NF at 50 ohm | NF50 - Fmin | Gamma_opt | Zopt | Rn |
|---|---|---|---|---|---|---|
| tt | 1.52 dB | 1.53 dB | 0.013 dB | 0.079 at -152 deg | 43.4 - j3.2 ohm | 7.7 ohm |
| slow_cold | 1.35 dB | 1.38 dB | 0.037 dB | 0.137 at -145 deg | 39.5 - j6.4 ohm | 6.2 ohm |
| slow_hot | 2.18 dB | 2.27 dB | 0.096 dB | 0.183 at -145 deg | 36.3 - j8.0 ohm | 10.1 ohm |
| fast_cold | 0.96 dB | 0.96 dB | 0.002 dB | 0.040 at 30 deg | 53.5 + j2.2 ohm | 5.8 ohm |
| fast_hot | 1.62 dB | 1.62 dB | 0.002 dB | 0.027 at 162 deg | 47.5 + j0.8 ohm | 9.2 ohm |

At tt the noise optimum (43.4 - j3.2 ohm) and the conjugate of the input impedance (43.4 + j2.5 ohm) have the same real part and lie 5.7 ohm apart, and each lies within 7.4 ohm of 50 ohm. The noise figure at 50 ohm is within 0.1 dB of Fmin at every corner. `make circles` draws the noise circles and the available-gain circles at tt into doc/plots/circles_tt.png and prints what it reads from the sp and noiseparams runs at tt. The source reflection for a simultaneous conjugate match is 0.078 at 161 deg (gamma_ms_mag, gamma_ms_deg), where the NF is 1.53 dB (nf_at_gamma_ms_db), 0.01 dB above Fmin. At Gamma_opt the available gain is 18.91 dB (ga_at_gamma_opt_db), 0.02 dB under its maximum. The match is therefore simultaneous.

These circle figures are from the schematic. `make circles` now runs on the extracted core, where Gamma_MS is 0.081 at 162 deg with an NF of 1.54 dB, 0.01 dB above Fmin, and the available gain at Gamma_opt is again 0.02 dB under its maximum of 18.91 dB. doc/plots/circles_tt.png shows the extracted core.

The feed resistor Rfeed (10 kohm rhigh) costs 0.027 dB of NF at slow_hot, on the schematic (runs/r8_feed_noise_slow_hot.txt).

## Output tap

The load coil Ld (2 nH, whose Q of 8 gives 520 ohm of parallel loss resistance at 5.2 GHz) resonates with the collector capacitance and the tap. C1 (0.51 pF, coll to rfout) and C2 (0.62 pF, rfout to gnd) present the 50 ohm port to the collector as about 320 ohm in parallel, by an exact series-to-parallel conversion at 5.2 GHz. The high-Q estimate 50 (1 + C2/C1)^2 gives 245 ohm. A full match to the tank would give more gain and more collector swing than IIP3 allows. The same sp run at tt gives S21 of 18.7 dB worst in band (s21_min_db) and S22 of -13.3 dB (s22_max_db).
