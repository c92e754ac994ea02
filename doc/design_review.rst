Design review
=============

The plan was read against the specification before any design work, and each fault found was shown with a failing case. The table keeps each case, what it risks, the fix that the plan took, and the test or run that now covers it. Figures are from the schematic with estimated wire loads unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Forty emitters at 5 mA give far more gain than the plan budgeted. The collector then swings so far under a -30 dBm tone that Q2 runs out of Vce at fast_hot and passes 1.3 V at fast_cold, and the output limits IIP3 near -20 dBm.
     - risks iip3 and the tone rows
     - Cex of 0.5 pF and a partial tap (the collector sees about 320 ohm) were kept as the plan sizes them. S21 is 20.3 dB at fast_cold, above the 16 to 18 dB aimed at, because a larger Cex cost 0.4 to 0.5 dB of NF at slow_hot for each 0.5 dB of gain (doc/notes/cex-versus-noise.md). Under the -30 dBm tone Q2's Vce stays between 0.48 and 1.08 V at every corner (collector swing 169 to 277 mV), and a transistor two-tone at fast_cold gave an input intercept of about -3 dBm, so the output does not limit IIP3 at this gain.
     - tone bench (coll_swing_mv, q2_vce_min_v, q2_vce_max_v at every corner), and ``make tone-sweep`` from -40 to -10 dBm at tt, fast_cold and fast_hot (runs/tone_sweep.txt, doc/notes/tone-sweep.md). The sweep puts the input P1dB at -17.05 to -16.46 dBm, where Q2 saturates at the bottom of the collector swing, and Q2's highest Vce passes 1.3 V from -24 dBm at fast_cold.
   * - R2
     - ngspice 45 gives a resistor with ``temp=16.85`` the noise of 317 K, so an NF read against 4 k T0 Rs is 0.1 to 0.3 dB off.
     - bench measures the wrong figure
     - The source resistor gets ``dtemp`` of 16.85 less the corner's temperature through ``alter`` in .control, and no ``temp``.
     - noise bench: its post script refers the source resistor's own share to the input and fails unless it reads 4 k 290 K 50 ohm within 0.2% (0.895 nV per root Hz at all five corners). tests/test_noise_bench.py runs the same deck on a 3 dB pad at -40, 27 and 85 C, and tests/test_noiseparams.py checks the source alone and the pad through the noise-parameter tool.
   * - R3
     - The IIP3 budget used EMF squared over 2R rather than the available power, EMF squared over 8R, so it was 6 dB optimistic. The worst corner is fast_cold, and with 0.3 pF of Cex the margin is about 0 dB.
     - risks iip3
     - Cex is 0.5 pF at 5 mA. The check comes with the model.
     - model bench iip3_dbm at every corner, and the two-tone tool's unit test with a known intercept. Not built yet (pending lna:spec:iip3, two_tone).
   * - R4
     - Q1's square-law term mixes down to the 10 MHz tone spacing, where the base sees about 3 kohm at -50 degrees instead of 5 kohm at DC. A cubic term fitted from one tone misses IIP3 by 1 to 3 dB.
     - risks iip3, judged on the model
     - The model is to carry the square-law term and the base's low-frequency network, with the cubic term fitted after 100 ns of settling. The check comes with the model.
     - transistor two-tone make target at 1, 10 and 100 MHz spacing, and the planted fault that triples Rfeed. Not built yet (pending two_tone, fault_model).
   * - R5
     - With the supply up and the reference absent or late, Q2 pulls the middle node up and Q1 sits at 1.4 to 1.58 V at fast_hot.
     - risks vce_peak
     - A 20 kohm rhigh bleed from the middle node to gnd gives Q1 a floor current of its own. Without it, vce_peak is 1.31 V at fast_hot, less than the case feared, because the 200 kohm across the reference source still feeds about 5 uA into the mirror. With it, 1.05 V.
     - ramp bench with the reference arriving with the supply, 5 us before and 20 us after; vce_peak_v is the worst of the three. The planted fault tests/faults/no_bleed.patch must fail vce_peak, and does at fast_hot by 10 mV only.
   * - R6
     - The cold ramps start from zero current at -40 C, where the kit's HBT self-heating network can stall ngspice, which voids the ramp rows at two corners.
     - risks the ramp rows
     - Gear integration with a 10 ns step bound, and the simulated end time of each run is printed. Every run reaches 50 us, so self-heating stays on.
     - ramp bench end_with_us, end_before_us and end_after_us at every corner. runs/selfheat_tt.txt shows self-heating on and off differing by 1.3 mV of Vce at most at tt.
   * - R7
     - Cex sets the noise optimum more than the emitter count does. Sized for IIP3 alone it would move Ropt far from 50 ohm, and the claim of a simultaneous match would be false.
     - costs margin, false claim
     - Cex, Ic and the emitter length were chosen together. At tt Zopt is 43.4 - j3.2 ohm and Zin is 43.8 - j2.3 ohm, and NF at 50 ohm lies within 0.1 dB of Fmin at every corner.
     - noiseparams bench (Fmin, Gamma_opt, Rn, nf50_minus_fmin_db) at every corner, recorded in doc/match.md.
   * - R8
     - A feed resistor sized as 100 times the source resistance ignores the reactance at the base node, and costs 0.1 to 0.3 dB of NF at 2 to 5 kohm.
     - costs margin
     - Rfeed is a 10 kohm rhigh, 2 um wide for matching. Its base-current drop is matched by a 200 kohm rhigh in Qref's base. It costs 0.027 dB of NF at slow_hot.
     - runs/r8_feed_noise_slow_hot.txt, the noise bench at slow_hot with the feed noisy and noiseless.
   * - S1
     - Only S21 would be held on the extracted core. The other extracted-transistor rows (NF, S11, K, \|Delta\|, supply rejection, power) would stay in the configuration of kind models, whose benches load the schematic, and lose their wire loads once the core is drawn. A layout whose coupling pulls K below 1 or spoils S11 would pass.
     - binding rows missed at release
     - Once the core is drawn, every transistor bench and the model comparison must run on the extracted lna_core netlist of the same CI run and fail if it is missing, and any schematic run keeps its wire loads. Not built yet, since the core is not drawn.
     - pending extracted_benches, until the core is drawn.
