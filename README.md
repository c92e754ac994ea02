# ovafront-lna

ovafront-lna is a 5.2 GHz low-noise amplifier for the receiver of a wireless microcontroller, on IHP SG13G2. It is the inductively degenerated cascode LNA of 0.18 um RF CMOS designs carried to npn13G2 heterojunction bipolar transistors. Q1, four npn13G2 units of ten emitters at about 5 mA, works as a common-emitter stage with the emitter coil Le and the base coil Lg. Q2 stacks on it as a common-base stage and drives a coil load with a capacitive tap to 50 ohm, and a 1.5 kohm resistor across the coil lowers its Q. A mirror sets the collector current from a 250 uA reference, and an RC filter isolates the amplifier from the digital supply. The kit's ESD diodes protect the RF input in a leaf cell of their own, rf_esd, which the integrator places at the pad. The supply is 1.5 V (1.35 to 1.65 V), because npn13G2 breaks down near 1.6 V, and the collector-emitter voltage is split across the two transistors.

Two 1.2 V logic pins switch the core between three modes. With en high and gain high the amplifier is as the specification describes it. With gain low, three of Q2's four units switch off and a dump group of three units takes their share of Q1's current into vtank, so the gain steps down by about 12 dB while Q1 and the input match stay as they are and the noise figure rises (datasheet, Modes). With en low the mirror node is pulled to ground and the core draws under 1 uA. A floating en gives standby and a floating gain high gain. The decoding is a few thick-oxide transistors drawn in the core (circuits/mode_control.spice).

The emitter length, the current density and about 0.41 pF across Q1's base and emitter are chosen together, so that the optimum source impedance for noise and the conjugate of the input impedance both lie near 50 ohm at 5.2 GHz, seen through Lg and the ESD cell's 85 fF at the pad (a simultaneous noise and power match). The 0.41 pF is the capacitor Cex, drawn at 0.36 pF, and about 50 fF of the drawn straps between base and emitter (doc/layout.md). doc/match.md gives the derivation, and doc/notes/esd.md how the match was centred again for the ESD cell. The three coils are lumped models with a Q of 8 at 5.2 GHz, kept outside the drawn core, and their loss counts in every figure.

```
 vdd ──[supply_filter: Rf rppd, Cf cmim]── vtank ──┬──────────────────┬──────────────────┐
                                                   │                  │                  │
                                     [cascode_bias: Rcb, Ccb]     Ld coil (off core)   dump units Q3 (low gain)
                                                   │ cbase            │                  │ gdump
                                 gq2 switch (lg) ─ Q2 ───────────── coll ──[lc_load: C1, Rq to vtank]── rfout
                                                   │ ballasts, mid, bleed (en_v), holder        C2 to gnd
 rfin ── Lg coil (off core) ── Cdc ── base ─────── Q1, Cex from base to emitter
 iref ──[mirror_bias: Qref, ballast, Cm, pull-down (en_b)]── Rfeed ── base
                                                   Q1 emitter ── emit ── Le coil (off core) ── gnd
 en, gain (1.2 V) ──[mode_control: pulls, level-shifting decoder]── en_b, en_v, hg, lg
```

## Results

The extracted figures are from `signoff run signoff/lna.toml`, where every bench simulates Magic's capacitance extraction of the drawn core (build/gds/lna_core.gds, made by `make gds`) with the ESD cell rf_esd on its own extracted netlist and its route. The schematic figures are the same benches on the schematic of lna_core with the estimated wire loads of benches/wire_loads.spice and the schematic of rf_esd, from `make schematic-record` (runs/schematic_rows.txt). The worst corner is the corner that comes closest to the limit. The estimated wire loads hold no capacitance from base to emit, where the extraction adds about 50 fF of drawn straps to Cex's 0.36 pF, and the schematic of rf_esd lacks the 30 fF of the esd PCell's own metal. The model rows are the Verilog-A model (lna_va) of the same run, against the extracted core. The verdict of that run is SIGNOFF OPEN, with every row met and the uncaught fault no_bleed its one open item (below).

| Row | Limit | Extracted, tt | Extracted, worst | Schematic, worst |
|---|---|---|---|---|
| S21, 5.1 to 5.3 GHz | at least 11 dB | 16.61 dB | 14.72 dB (slow_hot) | 15.29 dB (slow_hot) |
| S11, 5.1 to 5.3 GHz | at most -8 dB | -14.80 dB | -12.67 dB (fast_cold) | -11.55 dB (fast_cold) |
| S22, 5.1 to 5.3 GHz (stretch) | at most -10 dB | -16.60 dB | -10.49 dB (slow_hot) | -10.40 dB (fast_cold) |
| Noise figure, 5.1 to 5.3 GHz | at most 4.0 dB | 1.66 dB | 2.38 dB (slow_hot) | 2.13 dB (slow_hot) |
| Noise figure at tt (stretch) | at most 3.0 dB | 1.66 dB | 1.66 dB | 1.49 dB |
| Rollett K, 0.1 to 15 GHz | above 1 | 6.95 | 6.43 (fast_cold) | 8.53 (fast_cold) |
| \|Delta\|, 0.1 to 15 GHz | below 1 | 0.966 | 0.971 (slow_cold) | 0.970 (slow_cold) |
| Supply rejection, 10 MHz to 1 GHz | at least 30 dB | 42.9 dB | 41.4 dB (slow_hot) | 42.1 dB (slow_hot) |
| Supply power at tt | at most 12 mW | 7.66 mW | 7.66 mW | 7.66 mW |
| Supply filter drop | at most 60 mV | 21.2 mV | 22.8 mV (slow_cold) | 22.8 mV (slow_cold) |
| Highest Vce during a 1 us supply ramp | at most 1.3 V | 0.834 V | 1.054 V (fast_hot) | 1.054 V (fast_hot) |
| Bias settling after the ramp | at most 10 us | 0.0007 us | 0.0011 us (fast_cold) | 0.0008 us (tt) |
| Gain of a -30 dBm tone at tt | at least 11 dB | 16.70 dB | 16.70 dB | 17.04 dB |
| Gain of a -30 dBm tone | at least 11 dB | 16.70 dB | 14.93 dB (slow_hot) | 15.43 dB (slow_hot) |
| S21 over 16 mismatch samples at tt | at least 11 dB | | 16.24 dB (sample 12) | 16.57 dB (sample 4) |
| Power over 16 mismatch samples at tt | at most 12 mW | | 8.22 mW (sample 2) | 8.02 mW (sample 6) |
| IIP3 of the model, worst corner | at least -14 dBm | -2.77 dBm (model) | -3.51 dBm, model (slow_hot) | |
| Model S21 against the transistors | within 0.5 dB | 0.07 dB | 0.31 dB, model against extracted (fast_cold) | |

The rows of the modes are the project's own, beyond the specification, and are not locked. They are judged in the same run on the extracted core, and doc/datasheet.md (Modes) describes the benches.

| Row | Limit | Extracted, tt | Extracted, worst |
|---|---|---|---|
| Gain step, high-gain less low-gain S21, 5.1 to 5.3 GHz | 10 to 13 dB | 11.57 to 11.59 dB | 11.46 dB (slow_hot) to 11.67 dB (fast_cold) |
| Gain step over 16 mismatch samples at tt | 10 to 13 dB | | 11.04 dB (sample 6) to 11.89 dB (sample 12) |
| Low-gain S11, 5.1 to 5.3 GHz | at most -8 dB | -14.67 dB | -12.22 dB (fast_cold) |
| Low-gain Rollett K and \|Delta\|, 0.1 to 15 GHz | above 1, below 1 | 35.8, 0.966 | 33.1, 0.971 (slow_cold) |
| Low-gain noise figure, 5.1 to 5.3 GHz | at most 9 dB | 5.99 dB | 7.32 dB (slow_hot) |
| Q2's highest Vce in low gain, -13 dBm tone | at most 1.3 V | 1.022 V | 1.148 V (fast_cold) |
| Core and busiest unit's current in low gain, -13 dBm tone | at most 9.0 and 2.5 mA | 6.08, 1.58 mA | 7.03, 1.81 mA (fast_cold) |
| Current into vdd in standby, reference network disconnected | at most 1 uA at tt, 10 uA | 0.39 uA | 0.73 uA (fast_cold) |
| Q1's and Q2's currents in standby, reference flowing | at most 1 uA each | 0.00003, 0.23 uA | 0.00012 uA (slow_hot), 0.44 uA (fast_cold) |
| Highest Vce over a power-up in standby | at most 1.3 V | 0.971 V | 1.228 V (fast_hot) |
| Turn-on, turn-off and gain change | at most 1 us each | 0.106, 0.058, 0.046 us | 0.127, 0.080, 0.078 us (slow_hot) |
| Pin current against the pulls | at most 1 uA | 0.39 uA | 0.73 uA (fast_cold) |
| Highest Vce, reverse Vbe and MOS spread over every mode and change, -30 dBm tone | 1.3 V, 0.8 V, 3.3 V | 0.986, 0.098, 1.66 V | 1.244 V (fast_hot), 0.127 V (slow_hot), 1.82 V (fast_cold) |
| Bad inputs ending in another mode than the defined one | none | 0 | 0 |
| Highest Vce over the bad-input cases | at most 1.3 V | 1.033 V | 1.239 V (fast_hot) |
| Model S21 against the transistors in low gain | within 0.5 dB | 0.04 dB | 0.16 dB (slow_hot) |

The planted mode fault bleed_switch_polarity (the bleed switch's gate on en_b instead of en_v) is caught by the standby_current row in the faults check of the same run, which reads 20.8 to 77.7 uA against 10 uA at the five corners, and cdc_decimal_slip (Cdc drawn at a tenth of its side) by s21, -1.09 to 1.91 dB against 11 dB.

The drawn core alone is judged by `signoff run signoff/lna_core.toml`, whose verdict is SIGNOFF PASS. It has zero DRC errors in the kit's deck and an LVS match, and its planted fault (a dropped via under Rfeed's base end) is caught by LVS. Antenna rules were not run, and density rules run only on cells with density = true, which no cell here sets. Its S21 with the three coils and without the ESD cell (core_s21, at least 11 dB, benches/sp_core.sp) is 15.04 dB at slow_hot, the least of the five corners. The ESD cell signs off on its own in `signoff run signoff/rf_esd.toml`, whose verdict is SIGNOFF PASS: zero DRC errors, an LVS match of its two diodes in the kit's deck, its own extracted netlist with 71.4 fF of wiring against Magic's 54.6 fF, a LEF that passes the lef check, and its one row, esd_cap, 80.2 to 86.5 fF at rfin against 92 fF. Its bounding box is 482 by 200 um, 96,476 um2, and the supply filter's fifteen 6.35 pF units fill a 5 by 3 rectangle on its right. doc/layout.md describes the floorplan.

The extraction holds capacitance only, so the resistance of the drawn wiring is in no signed-off figure. layout/lna_core.py adds up the resistance and current density of every path from the shapes that it draws and writes them into a path table beside the GDS (build/gds/lna_core.paths.txt). tests/test_layout.py holds each path to its budget (2 ohm for the base feed, 0.3 ohm for each emitter leg, 1 ohm for the collector, 1 ohm in series with Rf) and every wire and via to the kit's current density at 9.0 mA into the core and 2.5 mA in each cascode unit, in either gain. The ballast legs, the gain-step switches and ties, and the switch drivers have budgets of their own (doc/layout.md). The table gives 0.81 ohm for the base feed, 0.133 to 0.191 ohm for the emitter legs, 0.58 to 0.92 ohm for the collector and 0.275 ohm for the supply path at typical via resistance. `make leads` puts these resistances in series at their nodes of the extraction, with the ESD cell in, at typical and at highest via resistance, and runs the sp, noise and ramp benches at the five corners (runs/leads.txt). Every binding row holds there. The NF at tt is 1.70 dB at typical and 1.73 dB at highest via resistance, the worst NF 2.44 and 2.48 dB (slow_hot), and the filter drop 24.4 mV at most (slow_cold, highest).

The coils are the user's parts. `make coil-tolerance` moved Lg, Le and Ld together by the same step of 10 to 40 % in every sign combination, and by 10 % and to a Q of 6 and 10 one at a time, on the extraction with the ESD cell at tt and slow_hot (runs/coil_tolerance.txt). Every binding row holds with the three coils moved by up to 30 % in every sign combination at a Q of 8, and with any one coil or all three at a Q of 6 or 10 at the nominal values. Mixed steps, one coil moved further than another, were not run. At 40 % S21 and S11 miss (doc/datasheet.md, Coil tolerance). The supply current is 5.10 mA at tt and 4.96 to 5.18 mA over the five corners, the power row's figure over the supply (`make supply-current`, runs/supply_current.txt).

Outside CI, `make crossings` ran the sp, noise and ramp benches on the extraction at ten crossings of process, passives, supply and temperature that the five corners leave out. Every row that they run is met there, the stretch row S22 included (runs/crossings.txt, doc/notes/crossings.md, recorded on the core before the modes and not run again since). `make tone-sweep` puts the input 1 dB compression point in high gain at -14.05 dBm at tt and between -13.61 and -14.30 dBm over the five corners (fast_cold the lowest) on the extraction with the ESD cell, set by Q2 saturating at the bottom of the collector swing (runs/tone_sweep.txt, doc/notes/tone-sweep.md), and in low gain between -12.22 and -4.67 dBm (runs/tone_sweep_low.txt). The RF input is rated to -22 dBm in high gain and -10 dBm in low gain (doc/datasheet.md, Absolute maximum ratings). `make twotone` puts the transistors' IIP3 at -4.07 dBm at worst on the extraction of the core before the modes (slow_cold, tones 1 MHz apart, -30 dBm per tone, level check against -40 dBm held), with the lower IM3 product 2.5 to 4.9 dB above the upper one at a 10 MHz spacing (runs/twotone.txt, doc/notes/twotone.md). That misses the design's aim of -4 dBm by 0.07 dB, and doc/notes/base-feed.md gives the attempts on Rfeed that led there. On the core with the ESD cell, single two-tone runs give -3.63 dBm at slow_cold with tones 1 MHz apart (doc/notes/esd.md), and the record has not been run again.

The corners are tt (1.5 V, 27 C), slow_cold and slow_hot (ss, wcs passives and HBTs, 1.35 V, -40 and 85 C) and fast_cold and fast_hot (ff, bcs, 1.65 V, -40 and 85 C). signoff/pending lists every open row, tool gap, fault and aim with its reason: the kit's wide-metal space rules, the wire resistance that the extraction leaves out, the fault no_bleed, the ratings of rfin's DC range and of a powered-down core's input power, whose record is not complete, and the transistors' IIP3 aim at narrow tone spacing, which gates nothing.

## Running it

The project needs the `signoff` command (the project's sign-off, installed on the machine), ngspice 45, OpenVAF, the IHP SG13G2 PDK under $PDK_ROOT, Python 3.10 or later and make. Only a verdict of SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, from the project's root:

    make results     # Python environment, the drawn core, every bench at every corner, and the result table
    make test        # the tests that CI runs: the GDS, pytest, the rule margins, signoff run on each configuration, the pending list

`make gds` draws the core into build/gds/lna_core.gds and the ESD cell into build/gds/rf_esd.gds with its own extracted netlist beside it, and writes the LEF abstract of each into build/lef (layout/lef.py), `make model` compiles the Verilog-A model with OpenVAF, `make model-record` records the model against the extracted core at every corner, with and without the Cdc fault (runs/model.txt), `make rules` prints the least margins of LU.b and of the spacing beside wide metal on both GDS files and fails on a negative one (`make test` runs it), and `make layout-plot` renders doc/plots/lna_core_layout.png. `make circles` draws the noise and available-gain circles at tt into doc/plots/circles_tt.png, and `make plots` redraws every picture of doc/datasheet.md on the extracted core (doc/plots.py, from its own sp, noise and noise-parameter runs in build/plots and from runs/tone_sweep.txt and runs/twotone.txt). `make crossings` runs the sp, noise and ramp benches at the ten crossings of process, passives, supply and temperature outside the five corners, `make tone-sweep` runs the single-tone sweep from -40 to 0 dBm at the five corners in each gain (runs/tone_sweep.txt and runs/tone_sweep_low.txt), `make ratings` runs the ramp bench at supplies up to 2.05 V and the reference-current and temperature sweeps at the five corners (runs/ratings.txt), and both rewrite the datasheet's absolute maximum ratings. `make rfin-ratings` sweeps rfin beyond the rails and drives a tone into the powered-down core at the five corners (runs/rfin_ratings.txt, not yet recorded). `make twotone` records the transistor and model two-tone at every corner and spacing at -30 and -40 dBm per tone (runs/twotone.txt), and `make leads` runs the sp, noise and ramp benches on the extraction with the path table's wiring resistance (runs/leads.txt). `make coil-tolerance` runs the sp and noise benches at tt and slow_hot with the three coils moved from their values and their Q changed (runs/coil_tolerance.txt), `make supply-current` records the supply current at every corner from the ramp bench (runs/supply_current.txt), and `make touchstone` writes the S-parameters and noise parameters of the five corners into build/touchstone (below). These stay outside `make test`, and all but the last write their records into runs/. `make tone-sweep`, `make ratings`, `make twotone`, `make leads` and `make coil-tolerance` run JOBS simulations at a time, each on one ngspice thread, two unless the command line sets it (`make twotone JOBS=1`). While designing, one bench runs at one corner on the extracted core with `signoff sim signoff/lna.toml BENCH --corner tt --samples 0`, and `make schematic-record` writes every row on the schematic with estimated wire loads into runs/schematic_rows.txt.

## Touchstone files

`make touchstone` writes build/touchstone/lna_CORNER.s2p for tt, slow_cold, slow_hot, fast_cold and fast_hot, for a radio designer's own simulator. The files are generated on every run and never committed. Each is a 2-port Touchstone 1.1 file in Hz and real and imaginary parts, referred to 50 ohm, and its comment lines name the corner and the runs behind it.

- The network data are the S-parameters of the sp bench (`signoff sim signoff/lna.toml sp --corner CORNER --samples 0 -j 1`) at 1490 points from 0.1 to 15 GHz, on the extracted core with its three coils, the ESD cell and its route.
- The noise block holds Fmin, Gamma_opt and Rn over 50 ohm at 5.1, 5.15, 5.2, 5.25 and 5.3 GHz, fitted by `ovafront noiseparams` in the noiseparams_band bench (`signoff sim benches/plots.toml noiseparams_band --corner CORNER --samples 0 -j 1`), with the source at 290 K and the load noiseless.
- Port 1 is the source side of Lg and port 2 is rfout, so the coils (Q 8) and the ESD cell are inside the file. The bias fixture of the sp bench is included as well: the supply from its EMF through 1 ohm and 1 nH, and 250 uA into iref.

A simulator that reads the noise block of a Touchstone 1.1 file takes each file as a noisy 2-port. Outside 5.1 to 5.3 GHz the noise data are not defined and each simulator extrapolates in its own way, so no noise figure outside the band is to be read from them (scikit-rf gives NaN there). `make touchstone` reads every file back with scikit-rf and prints its NF from 50 ohm and Fmin at 5.2 GHz. For lna_tt.s2p these are 1.628 dB and 1.605 dB, the same as the noiseparams bench gives at tt (1.629 and 1.605 dB). In Python:

    import skrf
    lna = skrf.Network("build/touchstone/lna_tt.s2p")
    band = lna.interpolate(lna.f_noise)    # the five noise frequencies
    band.nf(50.0)                          # noise factor from a 50 ohm source

The files hold one bias point and small signal only, so they say nothing about compression, intermodulation or start-up (the datasheet gives those).

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block, the core, the off-core coils and the top level |
| layout/ | lna_core.py (the drawn core from the kit's PCells, and its path table), rf_esd.py (the ESD cell and its extracted netlist), lef.py (LEF abstracts from the GDS), rules.py (rule margins), plot.py (layout picture with the transistor column and the ports) |
| benches/ | ngspice decks and their post scripts (sp, noise, psrr, ramp, tone, match, noiseparams, tone_sweep, twotone, model), the configurations and collectors of the crossings and the two-tone, the wiring-resistance runs (leads.py), the coil-tolerance runs (coil_tolerance.py), the supply-current record (supply_current.py), the absolute maximum runs (ratings.sp, ratings.py), the Touchstone writer (touchstone.py), and the configuration of the datasheet's runs (plots.toml, with noiseparams_band) |
| model/ | the Verilog-A model of the core (lna_core.va), its wrapper lna_core_va and the model top level lna_va |
| ovafront/ | Python package: noise parameters from .noise runs, noise and gain circles, Rollett K and \|Delta\|, worst-case picking, a Touchstone reader and writer with noise blocks, a wrdata reader, bench measurements, the two-tone intercept |
| signoff/ | lna.toml (kind models), lna_core.toml and rf_esd.toml (kind analog), the locked limits files, rf_esd's own limits file and the pending list |
| tests/ | pytest tests, cases/ (inputs the project writes), faults/ (planted bugs) |
| doc/ | the datasheet, the match derivation, the layout, the design review, failure notes, the plots with their script plots.py, and ratings_table.py, which writes the datasheet's absolute maximum table |
| runs/ | records of runs outside CI, each with the command that made it |
