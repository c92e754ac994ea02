# ESD at rfin and the input match

rf_esd puts the kit's diodevdd_2kv and diodevss_2kv at the pad, and lna.spice joins it to the core's rfin by a TopMetal2 route. At 5.2 GHz the cell is a capacitance with little loss. The diodes give 53.6 fF at tt with rfin at 0 V (20.7 fF behind 8.3 ohm and 33.0 fF behind 5.7 ohm, since ngspice divides rs by the area), and the esd PCell's own combs and rings about 30 fF more. The esd_cap row of signoff/rf_esd.toml reads 80.2 to 86.5 fF over the five corners, and the route adds 10 fF. That is about 360 ohm of shunt reactance at the core's rfin, where the core wanted about 49 + j40 ohm from the source for its noise optimum. A shunt capacitor behind Lg raises the real part that the core sees, so with the core as it was no choice of Lg gives both the noise and the power match.

Every figure below is from `signoff sim signoff/lna.toml sp` or `noise --corner CORNER --samples 0 -j 1` on the extracted core, in scratch copies of the project with the coils and Cex changed. S11 and NF are the worst over 5.1 to 5.3 GHz.

## Cost of the diodes

| Design | Corner | S11 without rf_esd | S11 with it | NF without rf_esd | NF with it |
|---|---|---|---|---|---|
| Cex 0.46 pF, Lg 1.4 nH, Le 0.25 nH | tt | -19.79 dB | -13.55 dB | 1.74 dB | 1.97 dB |
| Cex 0.46 pF, Lg 1.4 nH, Le 0.25 nH | slow_hot | -12.96 dB | -10.11 dB | 2.54 dB | 2.87 dB |
| Cex 0.36 pF, Lg 1.2 nH, Le 0.30 nH | tt | -17.15 dB | -14.80 dB | 1.51 dB | 1.66 dB |
| Cex 0.36 pF, Lg 1.2 nH, Le 0.30 nH | slow_hot | -18.00 dB | -13.40 dB | 2.17 dB | 2.38 dB |

The figures without rf_esd for the first design are from `signoff run signoff/lna.toml` before the cell existed. For the second design the cell was taken out of lna_pad in a scratch copy, with the route left in.

## Attempts

1. Lg and Le alone, with the kit's two diodes at rfin and a 40 fF capacitor standing in for the cell's metal and the route. Lowering Lg lowers the NF at the top of the band and raises S11 at tt; raising Le recovers S11 at slow_hot at a small cost in NF. Lg 0.9 nH with Le 0.34 nH gave 1.756 dB at tt with S11 at -12.50 dB (tt) and -12.33 dB (slow_hot), and Lg 1.0 nH with Le 0.32 nH gave 1.783 dB with -13.50 and -12.48 dB. With rf_esd itself joined, Lg 1.0 nH and Le 0.32 nH gave 1.800 dB and -13.55 and -12.56 dB. The NF aim of 1.75 dB at tt and S11 of -12 dB at every corner could not both be met this way.
2. Cex smaller, so that Q1's noise optimum moves up to the impedance that the shunt capacitance leaves. At 0.30 pF (14.2 um square) the NF fell to 1.51 to 1.55 dB at tt and 2.16 to 2.22 dB at slow_hot, but S11 at slow_hot stayed between -10.66 and -12.18 dB for Lg of 1.2 to 1.3 nH and Le of 0.22 to 0.25 nH, and S21 at tt rose to 17.6 to 18.1 dB, which takes IIP3 and Q2's swing with it.
3. Cex at 0.36 pF (15.6 um) and 0.40 pF (16.4 um), with Lg 1.2 to 1.3 nH and Le 0.28 to 0.30 nH. Cex 0.40 pF kept the NF at 1.73 to 1.78 dB at tt. Cex 0.36 pF with Lg 1.2 nH and Le 0.30 nH gave 1.66 dB at tt and 2.38 dB at slow_hot, S11 at -14.80 and -13.40 dB, and S21 at 16.61 and 14.72 dB, close to the design before the diodes. It was taken.

At the other corners the design taken gives S11 of -16.55 dB (slow_cold), -12.67 dB (fast_cold) and -13.29 dB (fast_hot), and NF of 1.43, 1.08 and 1.84 dB.

## Linearity

Cex also sets IIP3. The transistor two-tone at -30 dBm per tone (`signoff sim benches/twotone.toml twotone --corner CORNER --samples 0 -j 1 --at spacing=SPACING --at pin=-30`) gave -3.63 dBm at slow_cold with tones 1 MHz apart with Cex at 0.36 pF, against -3.83 dBm with Cex at 0.46 pF and rf_esd in both. With Cex at 0.36 pF it gave -3.28 dBm at slow_cold and -1.54 dBm at fast_cold with tones 10 MHz apart.
