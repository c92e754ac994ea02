# ovafront-lna

ovafront-lna is a 5.2 GHz low-noise amplifier for the receiver of a wireless microcontroller, on IHP SG13G2. It is the inductively degenerated cascode LNA of 0.18 um RF CMOS designs carried to npn13G2 heterojunction bipolar transistors. Q1, four npn13G2 units of ten emitters at about 5 mA, works as a common-emitter stage with the emitter coil Le and the base coil Lg. Q2 stacks on it as a common-base stage and drives a coil load with a capacitive tap to 50 ohm. A mirror sets the collector current from a 250 uA reference, and an RC filter isolates the amplifier from the digital supply. The supply is 1.5 V (1.35 to 1.65 V), because npn13G2 breaks down near 1.6 V, and the collector-emitter voltage is split across the two transistors.

The emitter length, the current density and a 0.5 pF capacitor across Q1's base and emitter (Cex) are chosen together, so that the optimum source impedance for noise and the conjugate of the input impedance both lie near 50 ohm at 5.2 GHz (a simultaneous noise and power match). doc/match.md gives the derivation. The three coils are lumped models with a Q of 8 at 5.2 GHz, kept outside the drawn core, and their loss counts in every figure.

```
 vdd ──[supply_filter: Rf rppd, Cf cmim]── vtank ──┬──────────────────┐
                                                   │                  │
                                     [cascode_bias: Rcb, Ccb]     Ld coil (off core)
                                                   │ cbase            │
                                                   Q2 ───────────── coll ──[lc_load: C1]── rfout
                                                   │ mid, rhigh bleed to gnd          C2 to gnd
 rfin ── Lg coil (off core) ── Cdc ── base ─────── Q1, Cex from base to emitter
 iref ──[mirror_bias: Qref, ballast, Cm]── Rfeed ── base
                                                   Q1 emitter ── emit ── Le coil (off core) ── gnd
```

## Results

The extracted figures are from `signoff run signoff/lna.toml`, where every bench simulates Magic's capacitance extraction of the drawn core (build/gds/lna_core.gds, made by `make gds`). The schematic figures are the same benches on the schematic of lna_core with the estimated wire loads of benches/wire_loads.spice, from `make schematic-record` (runs/schematic_rows.txt). The worst corner is the corner that comes closest to the limit. The model rows are the Verilog-A model (lna_va) of the same run, against the extracted core.

| Row | Limit | Extracted, tt | Extracted, worst | Schematic, worst |
|---|---|---|---|---|
| S21, 5.1 to 5.3 GHz | at least 11 dB | 18.68 dB | 16.48 dB (slow_hot) | 16.32 dB (slow_hot) |
| S11, 5.1 to 5.3 GHz | at most -8 dB | -21.04 dB | -14.11 dB (slow_hot) | -14.27 dB (slow_hot) |
| S22, 5.1 to 5.3 GHz (stretch) | at most -10 dB | -13.58 dB | -8.66 dB, missed (fast_cold) | -8.57 dB, missed (slow_hot) |
| Noise figure, 5.1 to 5.3 GHz | at most 4.0 dB | 1.58 dB | 2.35 dB (slow_hot) | 2.33 dB (slow_hot) |
| Noise figure at tt (stretch) | at most 3.0 dB | 1.58 dB | 1.58 dB | 1.57 dB |
| Rollett K, 0.1 to 15 GHz | above 1 | 7.84 | 6.12 (fast_cold) | 7.33 (fast_cold) |
| \|Delta\|, 0.1 to 15 GHz | below 1 | 0.980 | 0.986 (fast_cold) | 0.986 (fast_cold) |
| Supply rejection, 10 MHz to 1 GHz | at least 30 dB | 45.2 dB | 43.4 dB (slow_hot) | 43.2 dB (slow_hot) |
| Supply power at tt | at most 12 mW | 7.79 mW | 7.79 mW | 7.79 mW |
| Supply filter drop | at most 60 mV | 21.6 mV | 23.2 mV (slow_cold) | 23.2 mV (slow_cold) |
| Highest Vce during the supply ramp | at most 1.3 V | 0.833 V | 1.053 V (fast_hot) | 1.053 V (fast_hot) |
| Bias settling after the ramp | at most 10 us | 0.0007 us | 0.0056 us (slow_hot) | 0.0056 us (slow_hot) |
| Gain of a -30 dBm tone at tt | at least 11 dB | 18.72 dB | 18.72 dB | 18.77 dB |
| Gain of a -30 dBm tone | at least 11 dB | 18.72 dB | 16.70 dB (slow_hot) | 16.60 dB (slow_hot) |
| S21 over 16 mismatch samples at tt | at least 11 dB | | 18.54 dB (sample 14) | 18.39 dB (sample 14) |
| Power over 16 mismatch samples at tt | at most 12 mW | | 8.11 mW (sample 1) | 7.95 mW (sample 11) |
| IIP3 of the model, worst corner | at least -14 dBm | -4.78 dBm (model) | -5.62 dBm, model (fast_hot) | |
| Model S21 against the transistors | within 0.5 dB | 0.05 dB | 0.16 dB, model against extracted (fast_cold) | |

The drawn core alone is judged by `signoff run signoff/lna_core.toml`. It has zero DRC errors in the kit's deck and an LVS match. Antenna rules were not run, and density rules run only on cells with density = true, which no cell here sets. Its S21 with the three coils (core_s21, at least 11 dB) is 18.68 dB at tt and 16.48 dB at slow_hot, the worst corner. Its bounding box is 152,769 um2. doc/layout.md describes the floorplan.

Outside CI, `make crossings` ran the sp, noise and ramp benches on the extraction at ten crossings of process, passives, supply and temperature that the five corners leave out. Every binding row is met there, and the stretch row S22 misses at fast_hot_low (runs/crossings.txt, doc/notes/crossings.md). `make tone-sweep` puts the input 1 dB compression point at -16.58 dBm at tt and -16.39 dBm at fast_cold on the extraction, set by Q2 saturating at the bottom of the collector swing (runs/tone_sweep.txt, doc/notes/tone-sweep.md). `make twotone` puts the transistors' IIP3 at -5.90 dBm at worst on the extraction (slow_hot, tones 1 MHz apart, -30 dBm per tone), with the lower IM3 product 4.0 to 12.1 dB above the upper one at a 10 MHz spacing (runs/twotone.txt, doc/notes/twotone.md).

The corners are tt (1.5 V, 27 C), slow_cold and slow_hot (ss, wcs passives and HBTs, 1.35 V, -40 and 85 C) and fast_cold and fast_hot (ff, bcs, 1.65 V, -40 and 85 C). signoff/pending lists every row, part and fault that is not met or not built yet, with its reason.

## Running it

The project needs the `signoff` command (the project's sign-off, installed on the machine), ngspice 45, OpenVAF, the IHP SG13G2 PDK under $PDK_ROOT, Python 3.10 or later and make. Only a verdict of SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, from the project's root:

    make results     # Python environment, the drawn core, every bench at every corner, and the result table
    make test        # the tests that CI runs: the GDS, pytest, signoff run on each configuration, the pending list

`make gds` draws the core into build/gds/lna_core.gds, `make model` compiles the Verilog-A model with OpenVAF, `make model-record` records the model against the extracted core at every corner, with and without the Cdc fault (runs/model.txt), `make rules` prints the least margins of LU.b and of the spacing beside wide metal on the GDS, and `make layout-plot` renders doc/plots/lna_core_layout.png. `make circles` draws the noise and available-gain circles at tt into doc/plots/circles_tt.png, and `make plots` redraws every picture of doc/datasheet.md on the extracted core (doc/plots.py, from its own sp, noise and noise-parameter runs in build/plots and from runs/tone_sweep.txt). `make crossings` runs the sp, noise and ramp benches at the ten crossings of process, passives, supply and temperature outside the five corners, and `make tone-sweep` runs the single-tone sweep, and `make twotone` records the transistor two-tone at every corner (runs/twotone.txt). These stay outside `make test` and write their records into runs/. While designing, one bench runs at one corner on the extracted core with `signoff sim signoff/lna.toml BENCH --corner tt --samples 0`, and `make schematic-record` writes every row on the schematic with estimated wire loads into runs/schematic_rows.txt.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block, the core, the off-core coils and the top level |
| layout/ | lna_core.py (the drawn core from the kit's PCells), rules.py (rule margins), plot.py (layout picture) |
| benches/ | ngspice decks and their post scripts (sp, noise, psrr, ramp, tone, match, noiseparams, tone_sweep, twotone, model), the configurations and collectors of the crossings and the two-tone, and the configuration of the datasheet's runs (plots.toml, with noiseparams_band) |
| model/ | the Verilog-A model of the core (lna_core.va), its wrapper lna_core_va and the model top level lna_va |
| ovafront/ | Python package: noise parameters from .noise runs, noise and gain circles, Rollett K and \|Delta\|, worst-case picking, Touchstone and wrdata readers, bench measurements, the two-tone intercept |
| signoff/ | lna.toml (kind models) and lna_core.toml (kind analog), the locked limits files and the pending list |
| tests/ | pytest tests, cases/ (inputs the project writes), faults/ (planted bugs) |
| doc/ | the datasheet, the match derivation, the layout, the design review, failure notes, and the plots with their script plots.py |
| runs/ | records of runs outside CI, each with the command that made it |
