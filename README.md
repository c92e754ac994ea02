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

Every figure below is from the schematic with estimated wire loads (the core is not drawn yet), from `signoff run signoff/lna.toml` with the circuits of this commit. The worst corner is the corner that comes closest to the limit. The model rows stand open until the Verilog-A model is built.

| Row | Limit | tt | Worst | Worst corner |
|---|---|---|---|---|
| S21, 5.1 to 5.3 GHz | at least 11 dB | 18.67 dB | 16.32 dB | slow_hot |
| S11, 5.1 to 5.3 GHz | at most -8 dB | -21.33 dB | -14.27 dB | slow_hot |
| S22, 5.1 to 5.3 GHz (stretch) | at most -10 dB | -13.31 dB | -8.57 dB (missed) | slow_hot |
| Noise figure, 5.1 to 5.3 GHz | at most 4.0 dB | 1.57 dB | 2.33 dB | slow_hot |
| Noise figure at tt (stretch) | at most 3.0 dB | 1.57 dB | 1.57 dB | tt |
| Rollett K, 0.1 to 15 GHz | above 1 | 9.99 | 7.33 | fast_cold |
| \|Delta\|, 0.1 to 15 GHz | below 1 | 0.980 | 0.986 | fast_cold |
| Supply rejection, 10 MHz to 1 GHz | at least 30 dB | 45.2 dB | 43.2 dB | slow_hot |
| Supply power at tt | at most 12 mW | 7.79 mW | 7.79 mW | tt |
| Supply filter drop | at most 60 mV | 21.6 mV | 23.2 mV | slow_cold |
| Highest Vce during the supply ramp | at most 1.3 V | 0.833 V | 1.053 V | fast_hot |
| Bias settling after the ramp | at most 10 us | 0.0006 us | 0.0055 us | slow_hot |
| Gain of a -30 dBm tone at tt | at least 11 dB | 18.77 dB | 18.77 dB | tt |
| Gain of a -30 dBm tone | at least 11 dB | 18.77 dB | 16.60 dB | slow_hot |
| S21 over 16 mismatch samples at tt | at least 11 dB | | 18.53 dB | sample 11 |
| Power over 16 mismatch samples at tt | at most 12 mW | | 8.00 mW | sample 6 |
| IIP3 of the model, worst corner | at least -14 dBm | not built | | |
| Model S21 against the transistors | within 0.5 dB | not built | | |

The corners are tt (1.5 V, 27 C), slow_cold and slow_hot (ss, wcs passives and HBTs, 1.35 V, -40 and 85 C) and fast_cold and fast_hot (ff, bcs, 1.65 V, -40 and 85 C). signoff/pending lists every row, part and fault that is not met or not built yet, with its reason.

## Running it

The project needs the `signoff` command (the project's sign-off, installed on the machine), ngspice 45, the IHP SG13G2 PDK under $PDK_ROOT, Python 3.10 or later and make. Only a verdict of SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, from the project's root:

    make results     # Python environment, every bench at every corner, and the result table
    make test        # the tests that CI runs: pytest, then signoff run, then the pending list

`make circles` draws the noise and available-gain circles at tt into doc/plots/circles_tt.png. `make crossings` runs the sp, noise and ramp benches at the ten crossings of process, passives, supply and temperature outside the five corners, and `make tone-sweep` runs the single-tone sweep. Both stay outside `make test` and write their records into runs/. While designing, one bench runs at one corner with `signoff sim signoff/lna.toml BENCH --corner tt --samples 0`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block, the core and the top level |
| benches/ | ngspice decks and their post scripts (sp, noise, psrr, ramp, tone, match, noiseparams) |
| ovafront/ | Python package: noise parameters from .noise runs, noise and gain circles, Rollett K and \|Delta\|, worst-case picking, Touchstone and wrdata readers, bench measurements |
| signoff/ | lna.toml (kind models), the locked lna.limits.toml and the pending list |
| tests/ | pytest tests, cases/ (inputs the project writes), fixtures/, faults/ (planted bugs) |
| doc/ | the match derivation, the design review, failure notes and plots |
| runs/ | records of runs outside CI, each with the command that made it |
