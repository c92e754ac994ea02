# Modes: what failed on the way

The modes were built on the schematic (no wire loads) with small decks of their own and then with `signoff sim signoff/lna.toml BENCH --schematic`, before the core was drawn again. Each failure below is one that a run showed, with its cause and the fix that the circuits now carry.

## Off-group ties pumped mid in standby

The first cut tied each switched base node (gq2, gdump) to mid through a fixed 106 kohm rhigh, and switched the groups off in standby. The bad-input bench at fast_hot, with en toggling every 200 ns while the supply ramps, put Q1's Vce at 1.352 V against 1.3 V. When Q1 turns off, a group node still holds cbase's 1.6 V on its 2 pF, and its tie pushes about 4 uA into mid. The holder sinks only 0.5 uA, so mid rises until the tie's current falls to the holder's, about 50 mV under the group node, and follows it down over microseconds.

- Fix: each group node is now an inverter between cbase and mid (the wide PMOS and an NMOS tie), and in standby both groups sit on cbase with no tie conducting. Every unit then follows cbase and the holder sets mid at cbase less a Vbe of under 100 nA a unit. The same bench reads 1.237 V at fast_hot, and the standby bench 1.229 V.
- A fixed tie also drew 8 uA through the group's PMOS in high gain, 1 mV of base offset between xq2a and the others. The NMOS tie draws nothing there.

## The holder's inner nodes left the rails

The holder was first three series NMOS gated by en_b. In high gain the stack is off and its two inner nodes float, and the gate edges of a mode change kicked them to -0.92 V and +1.94 V (modes bench at tt). That forward-biases their junctions to the substrate. The holder's gates now sit at vdd in every mode, so the stack always conducts. It sinks 0.2 to 0.7 uA from mid in high gain too, which nothing sees beside 5 mA.

## One unit against three spreads the step

With Q2's xq2a alone on coll in low gain and three dump units of ten emitters, the step read 11.5 to 12.0 dB at the five corners, but 10.58 to 14.14 dB over 16 mismatch samples at tt (sigma 0.78 dB), because the kit gives each unit's emitter area its own 10 % spread.

- Fix: a 20 ohm rppd ballast at every unit of Q2 and the dump group, about 25 mV at 1.25 mA, so the share follows the ballasts more than the areas. Over the same 16 samples the step then read 11.44 to 12.73 dB (sigma 0.33 dB). Nine-emitter dump units moved it down by 0.2 dB, to 11.22 to 12.41 dB at tt, 0.6 dB clear of 13 dB.
- Cost, schematic at the five corners: 0.45 to 0.6 dB of high-gain S21 (17.61 to 17.16 dB at tt), 0.03 to 0.05 dB of NF, and 25 mV of Q1's headroom.
- A 40 ohm ballast gave a sigma of 0.18 dB for about 1 dB of S21, which the window does not need.

## No operating point for one mismatch sample

With the ballasts, sample 16 of the low-gain S-parameter run found no operating point: ngspice's temperature limiter received NaN from the HBTs' self-heating, and gmin and source stepping and the transient operating point all failed, from the high-gain solution and from a reset alike. 1 Tohm from every node to ground (`rshunt=1e12` in the configuration's options) lets it converge, and costs nothing that a bench can read. A 1 Gohm gmin did too.

## A 10 ns step stopped the floating-en case

The bad-input bench at fast_cold, with en floating, stopped at 5.75 us in the supply ramp with a time step of 1e-20 s in Qref. Qref carries almost nothing there at -40 C, where the HBT self-heating network is known to stall. A 5 ns step bound lets every case reach 30 us at every corner.

## No operating point in standby on the extracted core

The first `signoff run signoff/lna.toml` on the drawn modes lost the modes bench at tt and 1.65 V: the turn-on run, which starts from the operating point in standby, stopped with "Transient op failed, timestep too small" after gmin and source stepping failed, with the HBT self-heating's temperature limiter again receiving NaN. The same run at the other corners and the schematic at the same corner converged.

- First try: `.option noopiter`, gmin stepping from the first iteration. It converged at tt and 1.65 V, but then failed at tt and 1.5 V, which had converged before.
- Fix: `.option gmin=1e-11`, ten times ngspice's default, in benches/modes.sp. Operating-point runs of the turn-on case at the five corners and at tt with 1.35 and 1.65 V all converged, and mid moved by under 10 uV against the runs that had converged with the default. The added conductance is 10 pA a volt across each junction, far under the 0.2 to 0.7 uA that standby draws.

The model bench's decks of the extracted core hit the same wall at fast_cold: the low-gain operating point converged only by ngspice's transient fallback, which the bench refuses, in its operating-point deck and then failed outright in its S-parameter deck. A gmin of 1e-11 cured the first and not the second. Those decks now run at 1e-10, a hundred times the default, which converged in both (0.1 nA a volt across each junction, beside Q1's 5 mA).
