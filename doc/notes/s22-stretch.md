# S22 and its stretch limit

S22 now meets its stretch limit of -10 dB at the five corners on the extracted core. A 1.5 kohm rppd across the tank (xrq in circuits/lc_load.spice, coll to vtank) lowers the tank's loaded Q and brings its loss near the resistance that the tap presents, and the tap was chosen again round it (C1 18 um, C2 18.5 um). Three attempts led there, and each is listed below with the collector swing under the -30 dBm tone, since review finding R1 warns that a larger swing costs IIP3 and takes Q2 towards its ratings.

## Cause

The tap does not match the output by design. On the first drawn cores C1 and C2 presented the 50 ohm port to the collector as about 320 ohm, while the tank's own loss was about 520 ohm (doc/match.md), so S22 reached about -15 dB at the tank's centre and grew towards the band edges. The tank's centre moves with the cap corners. On the extraction of commit f250fde S21 peaked at 5.05 GHz at tt, 4.85 GHz at slow_hot and 5.28 GHz at fast_cold (the sp testbench's sp.s2p at each corner), since the drawn straps put about 45 fF on coll and tuned the tank low. At the slow corners the upper band edge then lay 430 MHz from the centre, and S22 missed there.

## Attempts

| Attempt | S22 tt | slow_cold | slow_hot | fast_cold | fast_hot | S21, least | Collector swing at -30 dBm, tt / slow_hot / fast_cold |
|---|---|---|---|---|---|---|---|
| as drawn at commit f250fde | -11.36 | -7.87 | -7.42 | -11.69 | -12.11 | 16.17 (slow_hot) | 217 / 164 / 273 mV |
| 1: tap and centre, no shunt | -11.70 | -9.62 | -9.17 | -9.08 | -9.34 | 16.48 (slow_hot) | 203 / 158 / 253 mV |
| 2: ideal 1.5 kohm shunt, tap again | -18.42 | -12.64 | -11.91 | -11.35 | -11.82 | 15.58 (slow_hot) | 186 / 145 / 231 mV |
| 3: rppd shunt drawn, as built | -17.69 | -11.83 | -11.12 | -12.16 | -12.67 | 15.57 (slow_hot) | 184 / 145 / 226 mV |

S22 and S21 are in dB over 5.1 to 5.3 GHz. The swing is the amplitude at 5.2 GHz on coll, from the tone testbench's coll_swing_mv.

1. The tap and the tank's centre, with no other change. Scratch copies of the extracted netlist of commit f250fde had C1's and C2's sizes edited (C1 16.5 to 20.5 um, C2 12 to 26.5 um, 53 pairs) and ran the sp testbench's deck at the five corners. The best pair, C1 and C2 both 18 um, centres the tank at 5.15 GHz at tt and leaves S22 at -9.08 dB at fast_cold, so it misses. The centre still spreads from 4.94 to 5.38 GHz over the corners, and a hand estimate puts the span over which a tap this far from a match holds -10 dB at about 180 MHz either side of the centre. The swing falls by about 7% at tt.
2. A resistor across the tank. The same scratch copies, with an ideal resistor from coll to vtank of 0.8 to 3 kohm beside the tap pairs (207 cases). At 1.2 to 1.6 kohm the tank's loss comes near the tap's resistance, so by the same estimate S22 holds -10 dB over about 340 MHz either side of the centre, and the tap can be a little stronger for the same match. S21 falls by about 1 dB, which lowers the swing by 14% at tt and 15% at fast_cold. With C1 18 um, C2 18.5 um and 1.5 kohm, S22 is -11.35 dB at worst and S21 15.58 dB at least. The collector swings for this attempt come from scratch copies of the tone testbench's deck of commit f250fde.
3. The shunt drawn. xrq is a 2 by 11.3 um rppd (1.5 kohm at typical) under C1, from the foot of the coll bus on Metal2 to the vtank strip of the cascode base feed on TopMetal1. It carries no DC. On the extracted core (`signoff run signoff/lna.toml` at commit 52ff3be) S22 is -11.12 dB at worst (slow_hot) and S21 15.57 dB at least (slow_hot). S21 peaks at 5.09 GHz at tt, 4.89 GHz at slow_hot and 5.32 GHz at fast_cold (`signoff sim signoff/lna.toml sp --corner CORNER --samples 0`), and the collector swing is from the tone rows of the same signoff run.

The shunt costs about 0.02 dB of NF at slow_hot in the scratch copies of attempt 2. The rest of the NF change in the as-built figures comes from Rfeed (doc/notes/base-feed.md). Every binding row stays met, and S21 is 15 dB or more at every corner.

The off-core coil Ld moves the tank's centre as the cap corners do. `make coil-tolerance` (runs/coil_tolerance.txt) gives S22 with Ld 10% high and low.
