Design review
=============

Each row is a fault of the plan against the specification, shown with a failing case. The table keeps each case, what it risks, the fix that the plan took, and the test or run that now covers it. The figures of a failing case are estimates worked on the plan, not simulations. In the fix column, sizes are the circuits' own values, an estimate says so, and a simulated figure names the bench or record that gives it and says whether it is from the schematic or the extracted core. R1 to R8 were first worked on the schematic with estimated wire loads. Since the core is drawn, every bench of signoff/lna.toml simulates its extraction, so a figure from a named bench is the extracted core's, and a schematic figure comes from a record that says so, such as runs/schematic_rows.txt (``make schematic-record``). A bench named as ``BENCH at CORNER`` is ``signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0``. The core was drawn once for connectivity and then redrawn to a wiring budget (R15). Every figure without a qualifier is from the redrawn core, and a figure of the first drawn core is kept only as history and says so, with the record it came from. R1 to R23, R26 and R28 were written before the core gained its modes and its emitter ballasts, and keep the figures of the core of that time. R24, R25, R27 and R29 to R33 give the figures of the core with its modes, from ``signoff run signoff/lna.toml``.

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
     - Cex of 0.5 pF and a partial tap were kept as the plan sizes them. The tap now presents about 290 ohm beside a 1.5 kohm shunt across the tank (R21, doc/match.md). On the redrawn core Cex is drawn at 0.46 pF, and the drawn straps add about 50 fF from base to emit (doc/layout.md). S21 is 19.05 dB at least over the band at fast_cold on the extracted core (``signoff run signoff/lna.toml``), above the 16 to 18 dB aimed at. A larger Cex would lower the gain at a cost in noise, and no sweep of it is recorded (doc/notes/cex-versus-noise.md). Under a -30 dBm tone Q2's Vce stays between 0.522 and 1.029 V on the extracted core, with a collector swing of 145 to 226 mV, over the five corners (the tone bench of ``signoff run signoff/lna.toml``, whose figures are not kept in runs/, and the -30 dBm step of ``make tone-sweep``, runs/tone_sweep.txt). From -30 dBm tones, ``make twotone`` puts IIP3 at -4.07 dBm at worst on the extracted core (slow_cold, tones 1 MHz apart, runs/twotone.txt), so the output does not limit IIP3 near -20 dBm. It does shape it: Q2's base-collector charge under the collector swing is one of the terms that the beat mixes with, and the model agreed with the transistors only once it held that charge (doc/notes/model-iip3.md).
     - tone bench (coll_swing_mv, q2_vce_min_v, q2_vce_max_v at every corner), and ``make tone-sweep`` from -40 to -10 dBm at tt, fast_cold and fast_hot (runs/tone_sweep.txt, doc/notes/tone-sweep.md). On the extracted core the sweep puts the input P1dB at -17.20 to -16.63 dBm, where Q2 saturates at the bottom of the collector swing, and Q2's highest Vce passes 1.3 V from -24 dBm at fast_cold and reaches 2.60 V at -10 dBm. No row holds Vce under a strong tone.
   * - R2
     - ngspice 45 gives a resistor with ``temp=16.85`` the noise of 317 K, so an NF read against 4 k T0 Rs is 0.1 to 0.3 dB off.
     - bench measures the wrong figure
     - The source resistor gets ``dtemp`` of 16.85 less the corner's temperature through ``alter`` in .control, and no ``temp``.
     - noise bench: its post script refers the source resistor's own share to the input and fails unless it reads 4 k 290 K 50 ohm within 0.2% (0.895 nV per root Hz, source_noise_nv of noise at each of the five corners). tests/test_noise_bench.py runs the same deck on a 3 dB pad at -40, 27 and 85 C, and tests/test_noiseparams.py checks the source alone and the pad through the noise-parameter tool.
   * - R3
     - The IIP3 budget used EMF squared over 2R rather than the available power, EMF squared over 8R, so it was 6 dB optimistic. The worst corner is fast_cold, and with 0.3 pF of Cex the margin is about 0 dB.
     - risks iip3
     - Cex and the drawn straps made 0.5 pF at 5 mA, and make about 0.41 pF since the ESD cell joined the input (R38). The model's IIP3, in available input power per tone, is -3.51 dBm at slow_hot, its worst corner, and -1.73 dBm at fast_cold (model bench at every corner, ``signoff run signoff/lna.toml`` with the ESD cell). The transistors' was -4.07 dBm at worst (slow_cold, tones 1 MHz apart) and highest at fast_cold on the core before the modes (runs/twotone.txt), so fast_cold is not the worst corner and the margin to -14 dBm is about 10 dB.
     - model bench iip3_dbm at every corner; ``make twotone`` on the extracted core. tests/test_twotone.py reads a known intercept in available power within 0.01 dB, and an EMF twice as large reads 6 dB higher there.
   * - R4
     - Q1's square-law term mixes down to the 10 MHz tone spacing, where the base sees about 3 kohm at -50 degrees instead of 5 kohm at DC. A cubic term fitted from one tone misses IIP3 by 1 to 3 dB.
     - risks iip3, judged on the model
     - The model carries Q1's square-law and cubic terms, fitted at the intrinsic junction of an isothermal block sweep, and the base's low-frequency network (Rfeed, Qref behind Rcomp and the ballast, Cm, Cdc to the source). Its two-tone is read after 300 ns of settling. In scratch runs on the schematic at tt before the core was redrawn, which are not recorded, holding the transistors' base at its DC voltage through 1 uH raised their intercept from -4.6 to -1.0 dBm, so the beat at the base is the mechanism (doc/notes/model-iip3.md). R13 replaces the Rfeed fault.
     - ``make twotone`` at 1, 10 and 100 MHz spacing with the model beside the extracted core (runs/twotone.txt): within 0.70 dB at 10 MHz at every corner. At 100 MHz the model reads 1.47 dB above the transistors at slow_cold, a spacing that no row holds.
   * - R5
     - With the supply up and the reference absent or late, Q2 pulls the middle node up and Q1 sits at 1.4 to 1.58 V at fast_hot.
     - risks vce_peak
     - A 20 kohm rhigh bleed from the middle node to gnd gives Q1 a floor current of its own. Without it, vce_peak was 1.3037 V at fast_hot on the first drawn core and is 1.2940 V on the core as built (``signoff run signoff/lna.toml --only faults``, which applies tests/faults/no_bleed.patch and rebuilds the GDS, and signoff/pending), less than the case feared, because the 200 kohm across the reference source still feeds the mirror. With it, 1.053 V at fast_hot on the extracted core (``signoff run signoff/lna.toml``) and on the schematic (runs/schematic_rows.txt).
     - ramp bench with the reference arriving with the supply, 5 us before and 20 us after, and with the reference network open (R34); vce_peak_v is the worst of the four. The planted fault tests/faults/no_bleed.patch must fail vce_peak. On the first drawn core it failed at fast_hot by 3.7 mV at 1.3037 V. On the redrawn core it reads 1.2969 V, 3.1 mV under the limit, and is not caught, so the faults check of ``signoff run signoff/lna.toml`` is open and signoff/pending lists lna:faults:no_bleed. The design is not weakened to catch it.
   * - R6
     - The cold ramps start from zero current at -40 C, where the kit's HBT self-heating network can stall ngspice, which voids the ramp rows at two corners.
     - risks the ramp rows
     - Gear integration with a 10 ns step bound, and the simulated end time of each run is printed. benches/post_ramp.py fails a run that stops short of 50 us, and the ramp rows are met at every corner (``signoff run signoff/lna.toml``). At the ten crossings every run reached 50 us (runs/crossings.txt). Self-heating therefore stays on.
     - ramp bench end_with_us, end_before_us and end_after_us at every corner. runs/selfheat_tt.txt shows self-heating on and off differing by 1.26 mV of Vce at most at tt, on the schematic without wire loads as it stood before the core was redrawn (Cex of 0.5 pF, thirteen filter units), and it was not run again.
   * - R7
     - Cex sets the noise optimum more than the emitter count does. Sized for IIP3 alone it would move Ropt far from 50 ohm, and the claim of a simultaneous match would be false.
     - costs margin, false claim
     - Cex, Ic and the emitter length were chosen together. On the extracted core at tt, Zopt is 43.0 - j3.5 ohm at 5.2 GHz and NF at 50 ohm lies 0.016 dB above Fmin (noiseparams at tt, printed by ``make circles`` and not kept in runs/). Gamma_opt and the source reflection for a simultaneous conjugate match both lie within 0.09 of the centre of the chart. The noise parameters at the other corners are not recorded.
     - noiseparams bench (Fmin, Gamma_opt, Rn, nf50_minus_fmin_db) at every corner of ``signoff run signoff/lna.toml``; ``make circles`` at tt (doc/match.md).
   * - R8
     - A feed resistor sized as 100 times the source resistance ignores the reactance at the base node, and costs 0.1 to 0.3 dB of NF at 2 to 5 kohm.
     - costs margin
     - Rfeed was a 10 kohm rhigh, 2 um wide for matching, with its base-current drop matched by a 200 kohm rhigh in Qref's base, and it cost 0.027 dB of NF at slow_hot on the schematic of commit f0d90a6 (runs/r8_feed_noise_slow_hot.txt, not run again). For IIP3 at narrow tone spacing Rfeed is now 3.05 kohm with Rcomp 61 kohm, which moves the NF at slow_hot on the extracted core from 2.35 to 2.44 dB together with the tank shunt (doc/notes/base-feed.md), still 1.6 dB inside the limit.
     - runs/r8_feed_noise_slow_hot.txt, the noise bench at slow_hot with the feed noisy and noiseless.
   * - S1
     - Only S21 would be held on the extracted core. The other extracted-transistor rows (NF, S11, K, \|Delta\|, supply rejection, power) would stay in the configuration of kind models, whose benches load the schematic, and lose their wire loads once the core is drawn. A layout whose coupling pulls K below 1 or spoils S11 would pass.
     - binding rows missed at release
     - lna_core is the one leaf of signoff/lna.toml with its layout key, so sp, noise, psrr, ramp, tone, match and noiseparams simulate Magic's extraction of the GDS that the same run's ``make gds`` wrote. The benches instantiate the core directly, so that inner probes such as v(xdut.xcascode.mid) reach the extracted nets.
     - ``signoff run signoff/lna.toml``, where every row reads "met" on the configured netlist rather than "met on the schematic".
   * - R9
     - A record of the transistor two-tone at tt and fast_cold only would miss the worst corner, and the lower IM3 product lies 4 to 10 dB above the upper one.
     - risks iip3 and the model's agreement
     - ``make twotone`` records the two-tone at all five corners and reads IIP3 from the worse product. On the extracted core the lower product lies 2.5 to 4.9 dB above the upper one at 10 MHz, and the lowest intercept is at slow_cold with tones 1 MHz apart (doc/notes/twotone.md).
     - ``make twotone`` at every corner with tones 1, 10 and 100 MHz apart (runs/twotone.txt), with the model beside it: within 0.70 dB at 10 MHz at every corner.
   * - R10
     - Once the benches simulate the extraction of a GDS from a script that does not read circuits/, a fault patched into a schematic never reaches the simulated netlist, and a size changed in one view goes unseen, since LVS does not compare resistor bodies. Rf (rppd, l of 0.4 um) broke Rppd.e.
     - the faults check cannot fail, drift between views, a DRC error
     - layout/lna_core.py takes every device's name, model, w, l and Nx from ``circuits/*.spice`` and fails if a device is in one view and not the other. Every circuit fault rebuilds the GDS (``build = "make gds"``), and no_bleed.patch removes Rbl from both. Rf is now 46 um by 0.5 um (4.347 ohm against 4.349 ohm before, from the kit's rppd model).
     - tests/test_layout.py (a device added to or removed from a schematic alone fails the build, and a size changed in lc_load.spice reaches the drawn MIM); ``signoff run signoff/lna_core.toml`` (zero DRC errors in the kit's deck, where antenna rules were not run and density rules run only on cells with density = true, none here; LVS match; its layout fault caught by lvs); the no_bleed fault, caught on the extraction of the first drawn core and not on the redrawn one (R5).
   * - R11
     - A model deck that defines its own lna_core after including the extracted netlist simulates the transistors, with only a "redefinition" warning, so the model rows cannot fail.
     - model rows cannot fail
     - The model is the subcircuit lna_core_va of the OSDI module lna_core_model, and its top level lna_va takes the coils from circuits/coils.spice, the same file that the transistor benches use. The benches no longer include circuits/lna_core.spice beside the netlist that signoff supplies. The model run prints the model instance's own collector current (model_ic_ma, from @n.xdut.xcore.n1[ic]), which no transistor netlist has.
     - benches/model.py fails on any ngspice error and on a "redefinition" warning in any of its logs; tests/test_model_bench.py runs a deck that redefines a subcircuit and requires the failure.
   * - R12
     - A model with g2 and g3 in the collector current only has no base current, so the 10 MHz beat never reaches the base network, and its IIP3 is off by about 2 dB. It also has no DC path for iref.
     - model iip3 wrong
     - The model carries a base current of i_C over beta, with beta from each corner's operating point (318 at slow_hot to 2775 at fast_cold, runs/model.txt), Qref as a junction behind Rcomp and the ballast with Cm, so that its DC operating point is the core's own (model_ic_ma equals ic0 at every corner), and Q1's emitter resistance (0.52 to 0.91 ohm).
     - ``make twotone``: the model's two-tone against the transistors' at 1, 10 and 100 MHz at every corner (runs/twotone.txt). The agreement came only once Q2's base-collector and collector-substrate charges were added and fitted at the device's temperature (doc/notes/model-iip3.md, four attempts).
   * - R13
     - Tripling Rfeed leaves about 120 mV of base-current drop uncompensated and is caught by nothing reliably, so it shows nothing about R4.
     - the faults check, pressure to weaken the design
     - The model fault types Cdc's side as 5.16 um in place of 51.6 um (tests/faults/cdc_decimal_slip.patch, which rebuilds the GDS). On the core as built S21 at 5.2 GHz falls to -1.84 dB at slow_hot against the limit of 11 dB, and the model's IIP3 moves from -2.24 to +12.34 dBm at tt (runs/model.txt). On the first drawn core these were -0.96 dB and +10.49 dBm (runs/model.txt at commit 76892db). Rfeed is left as designed, and the bleed too, although its own fault is no longer caught (R5).
     - faults check of ``signoff run signoff/lna.toml`` (caught by spec:s21); runs/model.txt gives the model's figures with and without the fault at every corner.
   * - R14
     - Noise parameters fitted at the pin, outside Lg, count Lg's loss twice when used inside lna.spice's Lg.
     - model noise wrong by about 1 dB
     - The model's noise sources are fitted at the core's own input, without Lg and with Le and Ld lossy but noiseless, since the model's top level adds the three noisy coils. The model's NF at 50 ohm at 5.2 GHz lies within 0.022 dB of the extracted core's at every corner (runs/model.txt).
     - model bench nf_model_db and nf_transistors_db at every corner; tests/test_model_bench.py requires the compiled model to give back its own Fmin, Rn and Yopt at its input.
   * - R15
     - The extraction is capacitance only, so the drawn wiring's resistance is in no figure. The first drawn core put about 12.8 ohm in the base feed (single Via1 cuts, 0.24 um stubs, a 2 by 2 stack) and about 21 ohm of vias in series with Rf, which would raise the NF at slow_hot past 3.6 dB and the filter drop past 120 mV in silicon.
     - nf, nf_typical and filter_drop fail in silicon while signed off
     - The core is redrawn to a wiring budget (doc/layout.md, Wiring): every bar cut to Metal2 along its length, Q1's bases fed from a bus under the edge of Cdc's plate, one emitter sheet, the supply on one via level each side of Rf. The path table of ``make gds`` gives 0.81 ohm for the base feed (2 ohm budget), 0.57 to 0.95 ohm for the collector (1 ohm) and 0.275 ohm for the supply path (1 ohm), 0.361 ohm at the highest via resistance (2.5 ohm). With ``parasitics = "rc"`` Magic extracts no resistance in the wires to an npn13G2 (doc/notes/rc-extraction.md), so the pending row wire_resistance names the path table and ``make leads`` as the checks that stand in.
     - tests/test_layout.py on the path table; ``make leads`` (runs/leads.txt): every binding row holds at the five corners at typical and at highest via resistance, the worst NF 2.43 and 2.47 dB at slow_hot and the filter drop 24.9 mV at most.
   * - R16
     - 5.3 mA crossed 2 by 2 via stacks on the supply and collector paths, 1.3 mA a cut against the kit's 0.4 mA, and each unit's 0.44 um Metal1 collector stub carried 2.8 mA/um against 1 mA/um.
     - electromigration that no row sees
     - Via arrays wherever DC or the RF signal passes. The highest via load in the path table is 0.31 of the kit's limit (0.125 mA a Via1 cut in the mirror against 0.4 mA), and the highest ratio of any wire to its limit is 0.83, in the mirror's 0.6 um Metal1 buses at their 0.5 mA bound, with 0.74 in the coll bus at 6.7 mA (path table of ``make gds``).
     - tests/test_layout.py fails on any density over the kit's limit (process specification, section 2.15) and checks the arithmetic on a drawn wire and via stack.
   * - R17
     - Qref sat 8 um from the centroid of Q1's emitters in x, the emitter legs ran 0.10 to 0.91 ohm, and the nearest ties were 9 to 24 um away, where doc/layout.md said each unit's own ring tied it.
     - mirror accuracy, power_mismatch margin, a false claim
     - Qref's emitter lies at the x of the centroid of Q1's forty emitters. The legs run 0.133 to 0.191 ohm into one Metal4 sheet (``make gds``). Contacted ptap1 strips lie left and right of every unit, 1.17 um from Q1, Q2 and the dummies and 9.5 um from Qref (doc/layout.md, Substrate ties).
     - tests/test_layout.py (Qref at Q1's centroid, ties within 10 um on two sides of every unit); the mismatch rows of ``signoff run signoff/lna.toml``: S21 17.20 dB at worst and power 8.18 mW at worst over 16 samples.
   * - R18
     - The pending row kit_wide_space said that TM2.bR runs only with the deck's RECOMMENDED option and that this was not checked, where signoff's DRC log shows it enabled. rules.py gated nothing.
     - a 'tool:' row partly untrue, a rule that nothing checks
     - The row keeps its true part (two wide lines too close on Metal1 or Metal2 give no error in the kit's deck). layout/rules.py fails on a negative margin, and ``make test`` runs it on the built GDS.
     - tests/test_rules.py (pairs of wide Metal1 and Metal2 lines 0.01 um under the space fail and 0.01 um over pass); ``make rules`` in CI.
   * - R19
     - A -10 dBm tone took Q2's peak Vce to 2.36 V at tt and 2.81 V at fast_cold on the first drawn core, against BVCEO of 1.4 V at least. The datasheet had no absolute maximum input power, and the sweep skipped the slow corners.
     - reliability under a blocker, a datasheet without ratings
     - The tone sweep runs at the five corners from -40 to 0 dBm and records each transistor's highest Vce, Q2's mean base current (from a copy of Rcb in the bench whose ends follow vtank and cbase) and the highest reverse Vbe. The datasheet's absolute-maximum table rates the supply, the RF input, the reference current and the junction temperature, each with its criterion and run. Q2's base is held by Rcb's 1 kohm at DC and by Ccb at 5.2 GHz, so its breakdown lies between BVCEO and BVCBO. BVCEO is assumed, the lower bound, because the mean base current cannot show the onset of avalanche once Q2 saturates at the bottom of the swing. The RF input is rated at -22 dBm, where Q2 reaches 1.353 V at fast_cold. A -10 dBm blocker takes Q2 to 1.83 to 2.57 V over the corners and cannot be rated in high gain.
     - ``make tone-sweep`` (runs/tone_sweep.txt) and ``make ratings`` (runs/ratings.txt); the table in doc/datasheet.md is written from both records by doc/ratings_table.py.
   * - R20
     - At fast_hot the -30 dBm two-tone read IIP3 1.3 dB under the small-signal intercept, the level check ran at tt only, and a -50 dBm product moved 2.2 dB between reltol 1e-4 and 1e-6.
     - IIP3 reading unsound at some corners
     - Every case runs at -30 and -40 dBm per tone at every corner, for the transistors and the model, and the record prints the level check of each. The two-tone decks set reltol 1e-6, vntol 1e-10 and trtol 700, because with the default trtol ngspice cut about half of the 2 ps steps and the uneven steps moved the readings. The record states the tolerances that ngspice listed after each run, and a looser run or one with uneven steps is refused. The check holds at 9 of the 15 transistor cases. At fast_hot it misses at every spacing (the products fall 32.5 to 34.8 dB for 10 dB less drive), so the -30 dBm reading lies 1.3 to 2.4 dB under the -40 dBm one and errs low.
     - ``make twotone`` (runs/twotone.txt); tests/test_twotone_record.py (level check, worst pick, missing runs, tolerance listings).
   * - R21
     - The stretch row S22 missed at three corners of the first drawn core and at the two slow corners of the redrawn one (-7.42 dB at slow_hot), and no attempt at it was recorded.
     - stretch row open without attempts
     - Three attempts are recorded in doc/notes/s22-stretch.md with the collector swing under the -30 dBm tone beside each. The tap and the tank's centre alone reached -9.08 dB at worst. A 1.5 kohm rppd across the tank (xrq, coll to vtank) with the tap chosen again (C1 18 um, C2 18.5 um) meets the row at every corner, -11.12 dB at worst (slow_hot), with S21 15.57 dB at least and the collector swing 15% lower.
     - the s22 row of ``signoff run signoff/lna.toml`` at the five corners.
   * - R22
     - Six figures in the documents disagreed with their records, commands named for schematic figures simulated the extraction, "zero DRC errors" stood without its limits, and several sentences said that a person did what was done.
     - documents untrue to their records
     - Every figure was read against runs/ and mended or removed where no record held it. A figure names the command that made it and whether it is from the schematic, the extraction or the model. The DRC claim says that antenna rules were not run and density rules only where density = true.
     - the documents against runs/ at each review.
   * - R23
     - 40% of the first drawn core's 0.153 mm2 bounding box was empty, and the thirteenth filter unit sat alone in a fourth row.
     - area (reported)
     - Fifteen 6.35 pF units (95 pF) fill a 5 by 3 rectangle, and the rest packs into a strip beside it. The core is 478 by 200 um, 95,636 um2.
     - core_area of ``signoff run signoff/lna_core.toml``; tests/test_layout.py (bounding box at most 0.1 mm2, filter units in a full rectangle).
   * - R24
     - Low gain read as one of Q2's four units to coll and three to vtank leaves one unit carrying Q1's whole 5.3 mA in high gain, past its stub's current density, and an off unit's base tied to gnd sees mid's 0.885 V at fast_hot in reverse, against BVEBO of 1.0 V at least.
     - current density, high-gain rows, junction rating
     - Q2's four units stay on coll, and xq2b to xq2d switch off in low gain. A dump group of three nine-emitter units (xq3a to xq3c) switches on into vtank, so no unit carries more than its high-gain share. An off group's bases are tied to mid by an NMOS (xnq2, xndump), never to gnd. Under the -13 dBm low-gain tone the highest reverse Vbe of any unit is 0.092 V (fast_hot) and the busiest unit carries 1.90 mA (fast_cold).
     - low_tone_vbe_reverse, low_tone_unit_current and mode_vbe_reverse of ``signoff run signoff/lna.toml``; the path table in both modes (tests/test_layout.py).
   * - R25
     - The fixture keeps 200 kohm from vdd to iref in every bench, so a standby row of 1 uA with the reference network in place reads at least 7.5 uA at tt, and a turn-off row with the reference still flowing can never pass.
     - standby rows impossible or meaningless
     - The standby bench takes the current into the vdd pin with the reference network disconnected (0.39 uA at tt, 0.73 uA at fast_cold), and in a second run with the reference flowing it prints Q1's and Q2's currents (at most 0.00012 and 0.44 uA) and the 250 uA that the pull-down sinks from iref. The turn-off run stops the reference source as en falls.
     - standby and modes benches at the five corners.
   * - R26
     - Cuts sized for current alone make 0.64 ohm a level at typical and 1.43 ohm at the highest via resistance. Over nine level changes that is a filter drop near 100 mV at wcs, while the capacitance-only filter_drop row reads about 20 mV.
     - filter_drop fails unseen
     - The DC path of the supply crosses one via level on each side of Rf, over its whole 46 um width (about 500 Via1 cuts each side), and the filter's stack to TopMetal1 carries no DC.
     - the supply budget in tests/test_layout.py (0.275 ohm typical, 0.361 ohm highest); the filter drop in runs/leads.txt, 24.9 mV at most.
   * - R27
     - A 12 dB step makes the collector swing at -10 dBm that high gain makes at about -24 dBm, a peak near 1.35 V at fast_cold. A larger step raises the low-gain NF through partition noise. A change row with no stated tone is met only under a weak one.
     - low-gain rows unmeetable as first written
     - The low-gain Vce row is read under a -13 dBm tone (1.179 V at fast_cold), the step is held within 10 to 13 dB (11.44 to 11.67 dB over the corners), the low-gain NF to 9 dB (7.30 dB at slow_hot), and every change runs under a -30 dBm tone.
     - sp_modes, noise_low, tone_low and modes benches at the five corners.
   * - R28
     - Current densities sized at 5.3 mA pass at nominal current, but a 3 sigma mismatch sample draws about 6.4 mA.
     - electromigration on tail parts
     - Every path is sized for 6.7 mA into the core, each unit's stubs for 2 mA and the mirror's paths for 0.5 mA. The low-gain tone later raised the first two to 9.0 and 2.5 mA (R32).
     - the density check of tests/test_layout.py at those currents.
   * - R29
     - A MOS switch in series with each switched base puts its resistance where Ccb makes an RF ground: an estimated low-gain NF of 9.18 dB at slow_hot, and high-gain K and S11 degraded by the switches.
     - low-gain NF fails, locked K and S11 at risk
     - Each switched group of bases has its own 2 pF cmim to gnd behind its switch (xcq2, xcdump), and the switch is the 120 um PMOS of an inverter between cbase and mid. On the extracted core with the ESD cell, high-gain K is 6.43 at least (fast_cold), S11 -12.67 dB at worst (fast_cold), and the low-gain NF 7.32 dB (slow_hot) (``signoff run signoff/lna.toml``). On the schematic without wire loads, the sp bench at the five corners puts K at 8.07 at least and S11 at -11.04 dB at worst (both fast_cold), and in a scratch copy with xpq2 replaced by a 1 mohm short and xnq2 and xpdump left out, at 15.21 at least (slow_cold) and -10.77 dB (fast_cold). The switches halve K and leave S11 within 0.3 dB.
     - rollett_k, s11 and low_nf at the five corners.
   * - R30
     - A 1.2 V pin cannot switch a PMOS that passes cbase (1.62 V at fast_hot), and a tie from a base to mid gets 0.31 V of Vgs, so the dump units conduct in high gain.
     - locked S21 margin at the fast corners
     - Every switch gate is driven by a vdd-powered thick-oxide inverter (xnhd, xphd, xnld, xpld) from a decoder whose input stages are ratioed to switch from 1.08 V at slow_cold. The pins see thick-oxide gates only. The current that each pin draws against its pull is printed (0.73 uA at most, fast_cold), and high-gain S21 is 14.72 dB at worst (slow_hot) with the ESD cell.
     - pin_current and s21; the bad_inputs case with both pins at 1.32 V.
   * - R31
     - The kit spreads each unit's emitter area by 10 % at one sigma, so one unit against three spreads the step by about 0.64 dB one sigma, and with the step near 12.4 dB at the fast corners roughly a fifth of parts miss 13 dB.
     - untrimmed yield loss
     - A 20 ohm rppd ballast at every Q2 and dump unit halves the spread (doc/notes/modes.md), and nine-emitter dump units centre the step. Over 16 mismatch samples at tt the step reads 11.03 to 11.87 dB.
     - low_step_mismatch_min and low_step_mismatch_max, 16 samples at tt.
   * - R32
     - A -13 dBm tone in low gain raises the core current by rectification to about 7.9 mA at fast_cold and 2 mA in each unit that is on, past the 6.7 and 2 mA that the wiring was sized for.
     - wiring past its current density under the low-gain tone
     - The wiring is sized for 9.0 mA into the core and 2.5 mA a unit, and the low-gain tone rows hold the core current (7.39 mA at fast_cold) and the busiest unit's (1.90 mA) to them. The ratings table takes 9.0 mA as its core-current criterion.
     - low_tone_core_current and low_tone_unit_current at the five corners; the path table at 9.0 and 2.5 mA (tests/test_layout.py).
   * - R33
     - A 1.9 kohm mirror pull-down leaves Q1 at 2.49 uA at fast_hot, and with Rcb opened cbase follows Ccb's charge for milliseconds while Q1's Vce climbs toward 1.3 V, by an amount set by the holder.
     - standby rows fail or pass by the holder's luck
     - Rcb stays connected in standby. The pull-down xnoff is sized at 180 to 530 ohm over the corners, and the holder's gates sit at vdd so that it sinks 0.2 to 0.7 uA in every mode. Q1 carries at most 0.00012 uA in standby (slow_hot). The standby bench powers the core up with en low at each corner's supply, and its highest Vce is 1.228 V (fast_hot, 1.65 V), held to 1.3 V by the row standby_vce. A power-up with en floating is one of the bad-input cases, whose highest Vce is 1.239 V (fast_hot).
     - standby_q1, standby_vce (the highest Vce over a power-up in standby, at 1.65 V at the fast corners) and the bad_input rows at the five corners.
   * - R34
     - The planted fault no_bleed no longer bit: the ramp's late reference keeps the fixture's 200 kohm, which feeds the mirror about 4 uA, so the bleed's own case, a supply up with no reference at all, was never simulated.
     - a planted fault uncaught
     - The ramp bench has a fourth run with the reference network open (source at zero, the fixture's 200 kohm at 1 Tohm) and en high for the whole 50 us, in vce_peak. With the bleed Q1 reads 1.054 V there at fast_hot. Without it Q1 reads 1.2116 V at fast_hot and at most that over the five corners, because the standby holder at mid, whose gates sit at vdd in every mode (R33), sinks 0.2 to 0.7 uA and holds Q1 a Vbe under cbase. The fault is not caught, the design is not changed to catch it, and signoff/pending lists lna:faults:no_bleed with these figures (doc/notes/ramp.md).
     - ramp bench at the five corners (vce_q1_open_v); the faults check of ``signoff run signoff/lna.toml``; tests/test_post_ramp.py refuses an open run that carries a reference current.
   * - R35
     - The coil tolerance was stated for each coil within 30 % "in any combination", but the runs moved every coil by the same step in every sign combination, and 10 % one coil at a time. Several documents kept figures of earlier records.
     - claims beyond the runs
     - The datasheet states what ``make coil-tolerance`` runs, every sign combination of equal steps of 10 to 40 % and each coil alone at 10 %, and gives the tolerance in those terms. Records run again on the core with the ESD cell are named, and those that were not say so.
     - runs/coil_tolerance.txt.
   * - R36
     - Diodes drawn inside lna_core would stop every bench, since Magic cannot extract the kit's ESD devices.
     - sign-off cannot run
     - The diodes form the leaf cell rf_esd (layout/rf_esd.py, circuits/rf_esd.spice), which signs off on the netlist that its layout script writes: the two diodes as drawn and the wiring capacitance of its metal from the kit's Magic extraction values. It holds 71.4 fF of wiring against Magic's 54.6 fF, matches its schematic in the kit's LVS deck, passes DRC, and has its own configuration, signoff/rf_esd.toml, with the row esd_cap. lna_core stays Magic's extraction, and circuits/lna.spice joins the two by lna_pad, which every bench of signoff/lna.toml instantiates.
     - ``signoff run signoff/rf_esd.toml`` (drc, lvs, pex, lef, esd_cap at the five corners, 80.2 to 86.5 fF against 92 fF); every bench of ``signoff run signoff/lna.toml`` with rf_esd listed; tests/test_rf_esd.py.
   * - R37
     - diodevdd's cathode on vtank would send a 2 kV HBM zap through Rf and the supply path onto Q1 and Q2.
     - ESD destroys the cascode
     - diodevdd's cathode is rf_esd's vdd pin, which joins lna_core's vdd, never vtank, with the reason beside it in circuits/rf_esd.spice. The psrr row with the diodes in is 41.43 dB at worst (slow_hot).
     - psrr at the five corners in ``signoff run signoff/lna.toml``; lvs of rf_esd.
   * - R38
     - With the diodes, S11 at slow_hot moved from -14.09 to -11.79 dB, and at Lg +30 %, Le -30 % and Ld -30 % to -7.34 dB, so the published coil tolerance became false.
     - a published tolerance false; S11 margin
     - The cell, with the esd PCell's own metal, adds 80 to 87 fF and the route 10 fF, more than the review counted. Lg and Le alone could not meet an NF of 1.75 dB at tt and S11 of -12 dB at every corner together, so Cex went from 0.46 to 0.36 pF, Lg from 1.4 to 1.2 nH and Le from 0.25 to 0.3 nH (doc/notes/esd.md). S11 is -12.67 dB at worst (fast_cold) and -14.80 dB at tt, the NF 1.66 dB at tt and 2.38 dB at slow_hot, and every binding row holds at the five corners and over mismatch.
     - sp and noise at the five corners and s21_mismatch in ``signoff run signoff/lna.toml``; ``make leads`` (runs/leads.txt); ``make coil-tolerance`` (runs/coil_tolerance.txt).
   * - R39
     - The plan gave each diode 200 to 290 ohm of series resistance, but ngspice divides rs by the area.
     - untrue figures in the plan
     - Each diode is 20.7 fF behind 8.3 ohm (diodevdd, 1.5 V reverse) and 33.0 fF behind 5.7 ohm (diodevss, 0 V) at tt, and the cell's cost is detuning. At the design taken, the cell moves the NF from 1.51 to 1.66 dB at tt and from 2.17 to 2.38 dB at slow_hot (doc/notes/esd.md).
     - doc/notes/esd.md, from the sp and noise benches with and without the cell.
   * - R40
     - The rise time, standby supply rating and low-gain noise claimed more than their runs.
     - claims beyond the runs
     - The datasheet states a 1 us rise and rates vdd with en high; README says the NF rises.
     - runs/ratings.txt via doc/ratings_table.py.
