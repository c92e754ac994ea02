import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_post import ROOT, run_post, write_table
from ovafront.errors import InputError

sys.path.insert(0, str(ROOT / "benches"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post_sp_modes = load("post_sp_modes")
post_tone_low = load("post_tone_low")
post_standby = load("post_standby")
post_modes = load("post_modes")
post_bad_inputs = load("post_bad_inputs")
twins = load("twins")

FREQ = 5.2e9


# GAIN STEP FROM THE TWO S-PARAMETER FILES

def write_s2p(path, s21):
    lines = ["! written by tests/test_post_modes.py", "# Hz S RI R 50"]
    for freq, gain in s21:
        lines.append(" ".join("%.9e" % value for value in (freq, 0.1, 0.0, gain, 0.0, 0.01, 0.0, 0.2, 0.0)))
    path.write_text("\n".join(lines) + "\n")


FREQS = [0.1e9, 5.0e9, 5.1e9, 5.2e9, 5.3e9, 5.4e9, 15e9]


@pytest.mark.parametrize("low", [[0.5, 0.5, 1.8, 2.0, 2.2, 0.1, 0.5], [0.5, 0.5, 2.2, 2.0, 1.8, 0.1, 0.5]])
def test_step_is_read_in_the_band_only(tmp_path, low):
    # high gain 8 (18.06 dB) everywhere; the step's extremes outside the band are far larger
    write_s2p(tmp_path / "high.s2p", [(f, 8.0) for f in FREQS])
    write_s2p(tmp_path / "low.s2p", list(zip(FREQS, low)))
    figures = dict(post_sp_modes.figures(tmp_path / "high.s2p", tmp_path / "low.s2p"))
    assert figures["step_min_db"] == pytest.approx(20 * math.log10(8 / 2.2), abs=1e-6)
    assert figures["step_max_db"] == pytest.approx(20 * math.log10(8 / 1.8), abs=1e-6)
    assert figures["low_s21_min_db"] == pytest.approx(20 * math.log10(1.8), abs=1e-6)


def test_step_refuses_different_grids(tmp_path):
    write_s2p(tmp_path / "high.s2p", [(f, 8.0) for f in FREQS])
    write_s2p(tmp_path / "low.s2p", [(f * 1.01, 2.0) for f in FREQS])
    with pytest.raises(InputError, match="different frequency grids"):
        post_sp_modes.figures(tmp_path / "high.s2p", tmp_path / "low.s2p")


def test_step_post_fails_without_the_low_gain_file(tmp_path):
    write_s2p(tmp_path / "sp_high.s2p", [(f, 8.0) for f in FREQS])
    result = run_post("post_sp_modes.py", tmp_path)
    assert result.returncode != 0 and "step_min_db" not in result.figures


# TWINS

CELLS = """* The cells of bench tone_low
* lna_core, extracted by Magic
.subckt lna_core rfin emit coll vtank rfout vdd iref gnd en gain
X1 coll cbase xcascode_e2a gnd npn13g2 nx=10
X2 coll xcascode_gq2 xcascode_e2b gnd npn13g2 nx=10
X3 vtank xcascode_gdump xcascode_e3a gnd npn13g2 nx=9
X4 xcascode_mid base emit gnd npn13g2 nx=10
.ends lna_core
"""
DECK = """* run at tt
xq2atwin q2acm q2ab q2ae 0 npn13G2 Nx=10
xq2btwin q2bcm q2bb q2be 0 npn13G2 Nx=10
xq3twin q3cm q3b q3e 0 npn13G2 Nx=9
"""


def test_twins_match_the_units(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    twins.check(tmp_path, post_tone_low.TWINS)


@pytest.mark.parametrize("cells, deck, message", [
    (CELLS.replace("nx=9", "nx=10"), DECK, "Nx=9"),
    (CELLS, DECK.replace("Nx=9", "Nx=10"), "Nx=10"),
    (CELLS.replace("X2 coll xcascode_gq2", "X2 coll cbase"), DECK, "not 1"),
    (CELLS, DECK.replace("xq3twin", "xq3other"), "no twin xq3twin"),
])
def test_twins_refuse_a_wrong_size_or_unit(tmp_path, cells, deck, message):
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(deck)
    with pytest.raises(InputError, match=message):
        twins.check(tmp_path, post_tone_low.TWINS)


# LOW GAIN UNDER A STRONG TONE

def tone_low_record(path, q2_peak=1.1, dump_peak=0.9, reverse=(0.05, 0.02, 0.03, 0.04)):
    t = np.linspace(0, 20 / FREQ, 20 * 64 + 1)
    phase = 2 * np.pi * FREQ * t
    mid = np.full_like(t, 0.6)
    columns = {
        "time": t, "source": 0.1416 * np.sin(phase), "output": 0.0708 * np.sin(phase + 1.0),
        "coll": 0.6 + (q2_peak - 0.2) + 0.2 * np.cos(phase), "vtank": 0.6 + dump_peak - 0.1 + 0.1 * np.cos(phase),
        "emit": 0.01 + reverse[0] * np.cos(phase), "base": 0.01 + 0 * t, "cbase": 0.6 + 0 * t - reverse[1] * np.cos(phase),
        "mid": mid, "gq2": 0.6 - reverse[2] * np.cos(phase), "gdump": 0.6 - reverse[3] * np.cos(phase),
        "core": 6e-3 + 1e-3 * np.sin(phase), "q2_on": 1.5e-3 + 0 * t, "q2_off": 2e-11 + 0 * t, "dump": 1.8e-3 + 0 * t,
    }
    write_table(path, post_tone_low.NAMES, [columns[name] for name in post_tone_low.NAMES])


def test_tone_low_known_figures(tmp_path):
    tone_low_record(tmp_path / "tone_low.txt")
    figures = dict(post_tone_low.figures(tmp_path / "tone_low.txt"))
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-3)  # output half the EMF into 50 ohm
    assert figures["q2_vce_max_v"] == pytest.approx(1.1, abs=1e-3)
    assert figures["dump_vce_max_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["vbe_reverse_max_v"] == pytest.approx(0.05, abs=1e-3)
    assert figures["core_ma"] == pytest.approx(6.0, abs=1e-3)
    assert figures["unit_max_ma"] == pytest.approx(1.8, abs=1e-6)
    assert figures["q2_off_ua"] == pytest.approx(2e-5, rel=1e-6)


@pytest.mark.parametrize("reverse", [(0.01, 0.02, 0.03, 0.2), (0.2, 0.02, 0.03, 0.01), (0.01, 0.2, 0.03, 0.02)])
def test_tone_low_takes_the_worst_reverse_vbe_of_any_unit(tmp_path, reverse):
    tone_low_record(tmp_path / "tone_low.txt", reverse=reverse)
    assert dict(post_tone_low.figures(tmp_path / "tone_low.txt"))["vbe_reverse_max_v"] == pytest.approx(0.2, abs=1e-3)


def test_tone_low_refuses_a_garbled_record(tmp_path):
    tone_low_record(tmp_path / "tone_low.txt")
    path = tmp_path / "tone_low.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError):
        post_tone_low.figures(path)


# STANDBY

def standby_run(folder, run, core, q1_unit, q2_on, q2_off, vce_peak=0.9, reference=0.0):
    t = np.linspace(0, 50e-6, 5001)
    bump = np.exp(-(((t - 8e-6) / 0.3e-6) ** 2))
    columns = {
        "time": t, "supply_emf": 1.5 * np.clip((t - 5e-6) / 1e-6, 0, 1), "core": core + 0 * t,
        "reference": reference + 0 * t, "vce_q1": 0.5 + (vce_peak - 0.5) * bump, "vce_q2": 0.4 + 0 * t,
        "iref_pin": 0.08 + 0 * t, "q1_unit": q1_unit + 0 * t, "q2_on": q2_on + 0 * t, "q2_off": q2_off + 0 * t,
        "dump": q2_off + 0 * t,
    }
    write_table(Path(folder) / f"standby_{run}.dat", post_standby.VECTORS, [columns[n] for n in post_standby.VECTORS])


def test_standby_known_figures(tmp_path):
    standby_run(tmp_path, "open", 0.4e-6, 1e-12, 0.1e-6, 0.05e-6)
    standby_run(tmp_path, "flowing", 0.45e-6, 2e-9, 0.1e-6, 0.05e-6, reference=250e-6)
    figures = dict(post_standby.figures(str(tmp_path)))
    assert figures["standby_ua"] == pytest.approx(0.4, rel=1e-9)
    assert figures["standby_flowing_ua"] == pytest.approx(0.45, rel=1e-9)
    assert figures["q1_ua"] == pytest.approx(4 * 2e-3, rel=1e-9)
    assert figures["q2_ua"] == pytest.approx(0.1 + 3 * 0.05, rel=1e-9)
    assert figures["reference_sunk_ua"] == pytest.approx(250, rel=1e-9)


@pytest.mark.parametrize("peaks", [(1.2, 0.9), (0.9, 1.2)])
def test_standby_vce_is_the_worst_of_both_runs(tmp_path, peaks):
    standby_run(tmp_path, "open", 0.4e-6, 0, 0, 0, vce_peak=peaks[0])
    standby_run(tmp_path, "flowing", 0.4e-6, 0, 0, 0, vce_peak=peaks[1], reference=250e-6)
    assert dict(post_standby.figures(str(tmp_path)))["vce_max_v"] == pytest.approx(1.2, abs=1e-6)


def test_standby_refuses_runs_in_the_wrong_files(tmp_path):
    standby_run(tmp_path, "open", 0.4e-6, 0, 0, 0, reference=250e-6)
    standby_run(tmp_path, "flowing", 0.4e-6, 0, 0, 0)
    with pytest.raises(InputError, match="reference source flows"):
        post_standby.figures(str(tmp_path))


def test_standby_refuses_a_short_run(tmp_path):
    standby_run(tmp_path, "open", 0.4e-6, 0, 0, 0)
    path = tmp_path / "standby_open.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:2000]) + "\n")
    standby_run(tmp_path, "flowing", 0.4e-6, 0, 0, 0, reference=250e-6)
    with pytest.raises(InputError, match="short of"):
        post_standby.figures(str(tmp_path))


# MODE CHANGES UNDER A TONE

EDGE = 50e-9
HIGH, LOW = 0.2, 0.05  # output amplitudes, EMF 20 mV: 26 dB and 14 dB of transducer gain
TAU = {1: 20e-9, 2: 10e-9, 3: 5e-9}  # time constants of turn-on, gain down and gain up


def settle_time(start, final, tau):
    """When start + (final - start) exp(-t / tau) last lies 1 dB or more from final."""
    ratio = 10 ** ((1 if start > final else -1) / 20)
    return tau * math.log(abs(start - final) / abs(final * ratio - final))


def modes_run(folder, number, start, final, tau, peaks=(1.0, 0.1, 1.8), core=(5e-3, 5e-3), off_tau=None):
    t = np.linspace(0, 300e-9, int(300e-9 * FREQ * 16) + 1)
    phase = 2 * np.pi * FREQ * t
    after = np.clip(t - EDGE, 0, None)
    amplitude = np.where(t < EDGE, start, final + (start - final) * np.exp(-after / tau))
    change = next(levels for levels in post_modes.CHANGES.values() if levels[0] == number)
    en_before, en_after, gain_before, gain_after = change[1:]
    level = lambda high: 1.2 if high else 0.0  # noqa: E731
    pins = {"en": np.where(t < EDGE, level(en_before), level(en_after)),
            "gain": np.where(t < EDGE, level(gain_before), level(gain_after))}
    if off_tau is None:
        current = np.where(t < EDGE, core[0], core[1])
    else:
        current = np.where(t < EDGE, core[0], core[1] + (core[0] - core[1]) * np.exp(-after / off_tau))
    bump = np.exp(-(((t - 150e-9) / 5e-9) ** 2))
    late = np.exp(-(((t - 200e-9) / 5e-9) ** 2))
    columns = {name: np.full_like(t, 0.3) for name in post_modes.VECTORS}
    columns.update({
        "time": t, "source": 0.02 * np.sin(phase), "output": amplitude * np.sin(phase + 0.3), "core": current,
        "en": pins["en"], "gain": pins["gain"], "vdd": np.full_like(t, 1.5), "emit": (0.85 + peaks[1]) * late,
        "mid": 0.6 + (peaks[0] - 0.6) * bump, "coll": np.full_like(t, 1.4), "vtank": np.full_like(t, 1.45),
        "iref": np.full_like(t, 0.9), "eref": np.full_like(t, 0.02), "bref": np.full_like(t, 0.85),
        "base": np.full_like(t, 0.85), "cbase": np.full_like(t, 1.45), "gq2": np.full_like(t, 1.45),
        "gdump": np.full_like(t, 1.45), "en_b": 1.5 + (peaks[2] - 1.5) * bump,
    })
    write_table(Path(folder) / f"modes_{number}.txt", post_modes.VECTORS, [columns[n] for n in post_modes.VECTORS])


def write_modes(folder, peaks=None, off_tau=20e-9, taus=None):
    taus = taus or TAU
    peaks = peaks or {}
    modes_run(folder, 1, 1e-4, HIGH, taus[1], peaks.get(1, (1.0, 0.1, 1.8)))
    modes_run(folder, 2, HIGH, LOW, taus[2], peaks.get(2, (1.0, 0.1, 1.8)))
    modes_run(folder, 3, LOW, HIGH, taus[3], peaks.get(3, (1.0, 0.1, 1.8)))
    modes_run(folder, 4, HIGH, 1e-4, 5e-9, peaks.get(4, (1.0, 0.1, 1.8)), core=(5e-3, 0.4e-6), off_tau=off_tau)


def test_modes_known_times_and_gains(tmp_path):
    write_modes(tmp_path)
    figures = dict(post_modes.figures(str(tmp_path)))
    window = post_modes.CYCLES / FREQ
    assert figures["turn_on_us"] * 1e-6 == pytest.approx(settle_time(1e-4, HIGH, TAU[1]), abs=window)
    assert figures["gain_down_us"] * 1e-6 == pytest.approx(settle_time(HIGH, LOW, TAU[2]), abs=window)
    assert figures["gain_up_us"] * 1e-6 == pytest.approx(settle_time(LOW, HIGH, TAU[3]), abs=window)
    assert figures["gain_change_us"] == max(figures["gain_down_us"], figures["gain_up_us"])
    # 5 mA falls under 10 uA at 20 ns ln(5 mA / 10 uA)
    assert figures["turn_off_us"] * 1e-6 == pytest.approx(20e-9 * math.log(5e-3 / 10e-6), abs=window)
    assert figures["high_gain_db"] == pytest.approx(20 * math.log10(2 * HIGH / 0.02), abs=1e-3)
    assert figures["low_gain_db"] == pytest.approx(20 * math.log10(2 * LOW / 0.02), abs=1e-3)


def test_modes_gain_change_is_the_slower_direction(tmp_path):
    write_modes(tmp_path, taus={1: 20e-9, 2: 5e-9, 3: 30e-9})
    figures = dict(post_modes.figures(str(tmp_path)))
    assert figures["gain_change_us"] == figures["gain_up_us"] > figures["gain_down_us"]


@pytest.mark.parametrize("run", [1, 2, 3, 4])
def test_modes_stress_is_the_worst_of_every_run(tmp_path, run):
    peaks = {number: (1.0, 0.1, 1.8) for number in range(1, 5)}
    peaks[run] = (1.25, 0.5, 2.6)
    write_modes(tmp_path, peaks)
    figures = dict(post_modes.figures(str(tmp_path)))
    assert figures["vce_max_v"] == pytest.approx(1.25, abs=1e-3)
    assert figures["vbe_reverse_max_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["mos_spread_max_v"] == pytest.approx(2.6, abs=1e-3)


def test_modes_refuse_a_swapped_edge(tmp_path):
    write_modes(tmp_path)
    (tmp_path / "modes_2.txt").rename(tmp_path / "swap")
    (tmp_path / "modes_3.txt").rename(tmp_path / "modes_2.txt")
    (tmp_path / "swap").rename(tmp_path / "modes_3.txt")
    with pytest.raises(InputError, match="gain is not"):
        post_modes.figures(str(tmp_path))


def test_modes_refuse_a_run_that_has_not_settled(tmp_path):
    write_modes(tmp_path, taus={1: 200e-9, 2: 10e-9, 3: 5e-9})
    with pytest.raises(InputError):
        post_modes.figures(str(tmp_path))


def test_modes_refuse_a_missing_run(tmp_path):
    write_modes(tmp_path)
    (tmp_path / "modes_4.txt").unlink()
    with pytest.raises(InputError):
        post_modes.figures(str(tmp_path))


# BAD INPUTS

def bad_input_run(folder, number, core, coil, vce_peak=0.9):
    t = np.linspace(0, 30e-6, 3001)
    bump = np.exp(-(((t - 6e-6) / 0.2e-6) ** 2))
    columns = {name: np.full_like(t, 0.3) for name in post_bad_inputs.VECTORS}
    columns.update({"time": t, "core": core + 0 * t, "coil": coil + 0 * t, "vdd": np.full_like(t, 1.5),
                    "emit": np.zeros_like(t), "mid": 0.6 + (vce_peak - 0.6) * bump, "coll": np.full_like(t, 1.4),
                    "vtank": np.full_like(t, 1.45), "iref": np.full_like(t, 0.9), "eref": np.full_like(t, 0.02)})
    write_table(Path(folder) / f"bad_input_{number}.txt", post_bad_inputs.VECTORS, [columns[n] for n in post_bad_inputs.VECTORS])


def test_bad_input_modes_are_read_from_the_currents(tmp_path):
    bad_input_run(tmp_path, 1, 0.5e-6, 0.0)           # standby
    bad_input_run(tmp_path, 2, 5e-3, 4.9e-3)          # high gain
    bad_input_run(tmp_path, 3, 5e-3, 1.3e-3)          # low gain, where high gain is defined
    bad_input_run(tmp_path, 4, 5e-3, 3.0e-3)          # neither
    bad_input_run(tmp_path, 5, 5e-3, 4.9e-3, vce_peak=1.2)
    figures = dict(post_bad_inputs.figures(str(tmp_path)))
    assert [figures[f"{case}_mode"] for case in post_bad_inputs.CASES] == [0, 2, 1, -1, 2]
    assert figures["mode_errors"] == 2
    assert figures["vce_max_v"] == pytest.approx(1.2, abs=1e-3)


def test_bad_inputs_refuse_a_short_case(tmp_path):
    for number in range(1, 6):
        bad_input_run(tmp_path, number, 5e-3, 4.9e-3)
    path = tmp_path / "bad_input_3.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:1500]) + "\n")
    with pytest.raises(InputError, match="short of"):
        post_bad_inputs.figures(str(tmp_path))
