import importlib.util
import math
import shutil

import numpy as np
import pytest

from bench_post import ROOT, run_post, write_table
from ovafront import errors
from test_poly_noise import read_value, run_deck

spec = importlib.util.spec_from_file_location("post_tone_sweep", ROOT / "benches" / "post_tone_sweep.py")
post_tone_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post_tone_sweep)

FREQUENCY = 5.2e9
LEVELS = list(range(-40, 1, 2))
NAMES = ["time", "source", "output", "coll", "mid", "emit", "base", "cbase", "rcb", "core"]
MID = 0.6
EMIT = 0.01
BASE = 0.86
CBASE = 1.44
BASE_UA = 3.0
CORE_MA = 5.2
CELLS = """* The cells of bench tone_sweep
* lna_core, extracted by Magic
.subckt lna_core rfin emit coll vtank rfout vdd iref gnd
X1 cbase gnd cap_cmim l=63.2u w=63.2u
X19 vtank cbase gnd rppd l=7.5u w=2u b=0
X23 base iref gnd rhigh l=14u w=2u b=0
.ends lna_core
"""
DECK = """* run at tt, 1.5 V, 27 C
etwintop twintop 0 vtank 0 1
etwinbase twinbase 0 xdut.cbase 0 1
xrcbtwin twintop twinsense 0 rppd w=2u l=7.5u b=0
vtwin twinsense twinbase dc 0
"""


def straight_gain(level):
    """18 dB up to -22 dBm, then 0.2 dB lower per dB: P1dB at -17 dBm in, 0 dBm out."""
    return 18.0 if level <= -22 else 18.0 - 0.2 * (level + 22)


def swing_of(level):
    return 0.01 * 10 ** ((level + 40) / 40)  # 10 mV at -40 dBm, 56 mV at -10 dBm


def step_record(level, gain=None, swing=None, drive_db=0.0, drift_db=0.0, square=False, base_ua=BASE_UA,
                base_drift_ua=0.0, emit_swing=0.05, base_swing=0.1, cbase_swing=0.02, core_ma=CORE_MA):
    gain = straight_gain(level) if gain is None else gain
    swing = swing_of(level) if swing is None else swing
    time = np.arange(170e-9, 200e-9 + 1e-15, 3e-12)
    phase = 2 * np.pi * FREQUENCY * time
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** ((level + drive_db) / 10))
    amplitude = emf / 2 * 10 ** (gain / 20) * 10 ** (drift_db * (time - 200e-9) / 30e-9 / 20)
    carrier = np.sign(np.sin(phase - 1.2)) if square else np.sin(phase - 1.2)
    output = amplitude * (carrier + 0.2 * np.sin(2 * phase + 0.4) + 0.05 * np.cos(3 * phase))
    # the second harmonic puts Vce's lowest and highest point unequally about the mean
    coll = 1.45 + swing * np.sin(phase) + 0.2 * swing * np.cos(2 * phase)
    mid = np.full_like(time, MID)
    # emit and base in antiphase, each with a second harmonic that the peaks must keep
    emit = EMIT + emit_swing * (np.sin(phase) + 0.1 * np.cos(2 * phase))
    base = BASE - base_swing * (np.sin(phase) + 0.1 * np.cos(2 * phase))
    cbase = CBASE - cbase_swing * np.sin(phase + 0.3)
    # an RF ripple ten times the mean, which a whole number of cycles averages away
    drift = base_drift_ua * (time - 200e-9) / 30e-9
    rcb = 1e-6 * (base_ua + drift + 10 * abs(base_ua) * np.sin(phase + 0.5))
    core = 1e-3 * core_ma * (1 + 0.5 * np.sin(phase - 0.2) + 0.3 * np.cos(2 * phase))
    return [time, emf * np.sin(phase), output, coll, mid, emit, base, cbase, rcb, core]


def window_of(record):
    time = record[0]
    return dict(zip(NAMES[1:], (column[time >= time[-1] - 10 / FREQUENCY] for column in record[1:])))


def window_vce(record):
    window = window_of(record)
    vce = window["coll"] - window["mid"]
    return vce.min(), vce.max()


def write_netlists(folder, cells=CELLS, deck=DECK):
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)


def write_step(folder, level, **changes):
    write_table(folder / f"tone_{level}dbm.txt", NAMES, step_record(level, **changes))


def write_sweep(folder, changes=None):
    for level in LEVELS:
        write_step(folder, level, **(changes or {}).get(level, {}))
    write_netlists(folder)


@pytest.fixture(scope="module")
def sweep_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    write_sweep(folder)
    return folder


@pytest.fixture
def copy(sweep_folder, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(sweep_folder, folder)
    return folder


# KNOWN ANSWERS

def test_known_sweep(sweep_folder):
    result = run_post("post_tone_sweep.py", sweep_folder)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["small_signal_gain_db"] == pytest.approx(18.0, abs=1e-3)
    assert figures["input_p1db_dbm"] == pytest.approx(-17.0, abs=1e-3)
    assert figures["output_p1db_dbm"] == pytest.approx(0.0, abs=1e-3)
    for level in (-40, -20, -10):
        name = "m%d" % -level
        assert figures[f"{name}_gain_db"] == pytest.approx(straight_gain(level), abs=1e-3)
        assert figures[f"{name}_pout_dbm"] == pytest.approx(level + straight_gain(level), abs=1e-3)
        assert figures[f"{name}_coll_swing_mv"] == pytest.approx(swing_of(level) * 1e3, rel=1e-3)


def test_vce_extremes_over_last_cycles(sweep_folder):
    vce_min, vce_max = window_vce(step_record(-10))
    row = post_tone_sweep.step(sweep_folder, -10)
    assert row["q2_vce_min_v"] == pytest.approx(vce_min, abs=1e-6)
    assert row["q2_vce_max_v"] == pytest.approx(vce_max, abs=1e-6)
    assert 0.85 - row["q2_vce_min_v"] > row["q2_vce_max_v"] - 0.85 + 0.005


def test_junction_peaks_over_last_cycles(sweep_folder):
    window = window_of(step_record(-10))
    row = post_tone_sweep.step(sweep_folder, -10)
    assert row["q1_vce_max_v"] == pytest.approx((window["mid"] - window["emit"]).max(), abs=1e-6)
    assert row["q1_vbe_rev_v"] == pytest.approx((window["emit"] - window["base"]).max(), abs=1e-6)
    assert row["q2_vbe_rev_v"] == pytest.approx((window["mid"] - window["cbase"]).max(), abs=1e-6)
    # sin + 0.1 cos 2x spans -1.1 to 0.9, and a forward junction reads negative
    assert row["q1_vce_max_v"] == pytest.approx(0.6 - 0.01 + 0.05 * 1.1, abs=1e-3)
    assert row["q1_vbe_rev_v"] == pytest.approx(0.01 - 0.86 + 0.15 * 0.9, abs=1e-3)
    assert row["q2_vbe_rev_v"] == pytest.approx(0.6 - 1.44 + 0.02, abs=1e-3)


@pytest.mark.parametrize("emit_swing, base_swing, cbase_swing, q1_reverse, q2_reverse", [
    (0.6, 0.4, 0.02, True, False),
    (0.05, 0.1, 1.0, False, True),
])
def test_reverse_junctions_read_positive(tmp_path, emit_swing, base_swing, cbase_swing, q1_reverse, q2_reverse):
    write_sweep(tmp_path)
    write_step(tmp_path, -10, emit_swing=emit_swing, base_swing=base_swing, cbase_swing=cbase_swing)
    window = window_of(step_record(-10, emit_swing=emit_swing, base_swing=base_swing, cbase_swing=cbase_swing))
    row = post_tone_sweep.step(tmp_path, -10)
    assert (row["q1_vbe_rev_v"] > 0) == q1_reverse
    assert (row["q2_vbe_rev_v"] > 0) == q2_reverse
    assert row["q1_vbe_rev_v"] == pytest.approx((window["emit"] - window["base"]).max(), abs=1e-6)
    assert row["q2_vbe_rev_v"] == pytest.approx((window["mid"] - window["cbase"]).max(), abs=1e-6)


@pytest.mark.parametrize("base_ua", [3.0, -2.0, 0.5])
def test_base_current_is_the_mean_over_whole_cycles(tmp_path, base_ua):
    write_sweep(tmp_path)
    write_step(tmp_path, -10, base_ua=base_ua)
    row = post_tone_sweep.step(tmp_path, -10)
    assert row["q2_base_ua"] == pytest.approx(base_ua, abs=0.002)
    result = run_post("post_tone_sweep.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["m10_q2_base_ua"] == pytest.approx(base_ua, abs=0.002)
    assert result.figures["m20_q2_base_ua"] == pytest.approx(BASE_UA, abs=0.002)


def test_core_current_is_the_mean(tmp_path):
    write_sweep(tmp_path, {-10: {"core_ma": 9.0}})
    assert post_tone_sweep.step(tmp_path, -10)["core_ma"] == pytest.approx(9.0, abs=1e-3)
    assert post_tone_sweep.step(tmp_path, -12)["core_ma"] == pytest.approx(CORE_MA, abs=1e-3)


@pytest.mark.parametrize("drift_ua", [0.6, -0.6])
def test_unsettled_base_current_fails(copy, drift_ua):
    write_step(copy, -4, base_drift_ua=drift_ua)
    result = run_post("post_tone_sweep.py", copy)
    assert result.returncode != 0 and not result.figures
    assert "base current moved" in result.stderr


def test_twin_sign_and_size_in_the_kit(tmp_path):
    # The deck's own twin lines, against Rcb itself between 1.45 V and 1.44 V, in both directions
    lines = (ROOT / "benches" / "tone_sweep.sp").read_text().split("* TWIN OF RCB\n")[1].split("\n\n")[0]
    twin = "\n".join(line for line in lines.splitlines() if not line.startswith("*"))
    deck = f"""* twin of Rcb
.lib cornerRES.lib res_typ
.temp 27
vtop vtank 0 1.45
vcbase xdut.cbase 0 {{cbase}}
xrcb vtank xdut.cbase 0 rppd w=2u l=7.5u b=0
{twin}
.control
set num_threads=1
op
let twin_ua = i(vtwin) * 1e6
let rcb_ua = i(vcbase) * 1e6
print twin_ua rcb_ua
.endc
.end
"""
    for cbase, sign in ((1.44, 1), (1.46, -1)):
        log = run_deck(tmp_path, deck.replace("{cbase}", str(cbase)))
        twin_ua, rcb_ua = read_value(log, "twin_ua"), read_value(log, "rcb_ua")
        # 10 mV over about 1 kohm at typical sheet resistance
        assert sign * twin_ua == pytest.approx(10.0, rel=0.1)
        assert twin_ua == pytest.approx(rcb_ua, rel=1e-6)
    netlist = CELLS.replace("X19 vtank cbase", "X19 cbase vtank")
    write_netlists(tmp_path, cells=netlist, deck=f"* run\n{twin}\n")
    assert post_tone_sweep.check_twin(tmp_path) == pytest.approx((2e-6, 7.5e-6, 0.0))


@pytest.mark.parametrize("cells, deck, message", [
    (CELLS.replace("l=7.5u w=2u", "l=15u w=2u"), DECK, "Rcb in the netlist"),
    (CELLS, DECK.replace("w=2u l=7.5u", "w=2u l=7.5n"), "Rcb in the netlist"),
    (CELLS.replace("X19 vtank cbase gnd rppd", "X19 vtank cbase gnd rhigh"), DECK, "0 rppd between"),
    (CELLS.replace("X23", "X19 vtank cbase gnd rppd l=7.5u w=2u b=0\nX23"), DECK, "2 rppd between"),
    (CELLS, DECK.replace("xrcbtwin", "xrtwin"), "0 lines xrcbtwin"),
    (CELLS.replace("w=2u b=0", "w=2x b=0"), DECK, "not a SPICE number"),
])
def test_twin_against_the_netlist_fails(tmp_path, cells, deck, message):
    write_netlists(tmp_path, cells=cells, deck=deck)
    with pytest.raises(errors.InputError, match=message):
        post_tone_sweep.check_twin(tmp_path)


def test_sweep_without_its_netlist_fails(copy):
    (copy / "cells.spice").unlink()
    result = run_post("post_tone_sweep.py", copy)
    assert result.returncode != 0 and not result.figures
    assert "no such netlist" in result.stderr


@pytest.mark.parametrize("header, kind", [("* lna_core", "schematic"), ("* lna_core, extracted by Magic", "extraction")])
def test_record_names_the_netlist(tmp_path, header, kind):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "cells.spice").write_text("* The cells of bench tone_sweep\n%s\n" % header)
    assert post_tone_sweep.netlist(folder) == kind


def test_record_without_a_cells_file_fails(tmp_path):
    with pytest.raises(errors.InputError, match="no cells file"):
        post_tone_sweep.netlist(tmp_path)


def write_corner(out, corner, changes=None, status="0", suffix=""):
    folder = out / corner / "spec" / "tone_sweep" / (corner + suffix)
    folder.mkdir(parents=True)
    write_sweep(folder, changes)
    if status is not None:
        (out / f"{corner}.status").write_text(status + "\n")


def stress_line(text, corner):
    lines = text.split("\nSTRESS\n")[1].splitlines()
    assert lines[0].split() == post_tone_sweep.STRESS
    values = {line.split()[0]: [float(value) for value in line.split()[1:]] for line in lines[1:]}
    return dict(zip(post_tone_sweep.STRESS[1:], values[corner]))


@pytest.mark.parametrize("widest", [-30, -10])
def test_record_takes_extremes_over_steps(tmp_path, widest):
    changes = {level: {"swing": 0.3 if level == widest else 0.05} for level in LEVELS}
    write_corner(tmp_path, "tt", changes)
    text = post_tone_sweep.record(tmp_path, ["tt"])
    assert text.startswith("# made by: make tone-sweep")
    assert "simulated as its extraction" in text.splitlines()[1]
    summary = text.split("COMPRESSION\n")[1].splitlines()[1].split()
    assert summary[0] == "tt"
    assert [float(value) for value in summary[1:4]] == pytest.approx([18.0, -17.0, 0.0], abs=0.01)
    vce_min, vce_max = window_vce(step_record(widest, swing=0.3))
    assert float(summary[4]) == pytest.approx(vce_min, abs=1e-3)
    assert float(summary[5]) == pytest.approx(vce_max, abs=1e-3)
    assert stress_line(text, "tt")["q2_vce_max_v"] == pytest.approx(vce_max, abs=1e-3)


@pytest.mark.parametrize("early, late", [(-8.0, 1.0), (1.0, -8.0)])
def test_record_stress_takes_the_worst_in_either_order(tmp_path, early, late):
    changes = {-30: {"base_ua": early, "emit_swing": 0.6 if early < 0 else 0.05, "cbase_swing": 1.0 if late < 0 else 0.02,
                     "core_ma": 7.0 if early < 0 else 6.0},
               -6: {"base_ua": late, "emit_swing": 0.6 if late < 0 else 0.05, "cbase_swing": 1.0 if early < 0 else 0.02,
                    "core_ma": 7.0 if late < 0 else 6.0}}
    write_corner(tmp_path, "tt", changes)
    write_corner(tmp_path, "fast_cold")
    text = post_tone_sweep.record(tmp_path, ["tt", "fast_cold"])
    worst = stress_line(text, "tt")
    assert worst["q2_base_min_ua"] == pytest.approx(-8.0, abs=0.002)
    # emit_swing 0.6: Q1's emit 0.85 - 0.01 + 0.66 = 0.65 V above base at its highest
    assert worst["q1_vbe_rev_v"] == pytest.approx(0.01 - 0.86 + 0.7 * 0.9, abs=1e-3)
    assert worst["q1_vce_max_v"] == pytest.approx(0.6 - 0.01 + 0.6 * 1.1, abs=1e-3)
    assert worst["q2_vbe_rev_v"] == pytest.approx(0.6 - 1.44 + 1.0, abs=1e-3)
    assert worst["core_max_ma"] == pytest.approx(7.0, abs=2e-3)
    untouched = stress_line(text, "fast_cold")
    assert untouched["q2_base_min_ua"] == pytest.approx(BASE_UA, abs=0.002)
    assert untouched["q2_vbe_rev_v"] == pytest.approx(0.6 - 1.44 + 0.02, abs=1e-3)
    assert untouched["core_max_ma"] == pytest.approx(CORE_MA, abs=2e-3)


def test_low_gain_record_reads_its_own_runs(tmp_path):
    write_corner(tmp_path, "tt", {-30: {"swing": 0.3}}, suffix="_gain_pin_0.0")
    text = post_tone_sweep.record(tmp_path, ["tt"], "low")
    assert "--at gain_pin=0)" in text.splitlines()[0]
    assert "# low gain: en at 1.2 V, gain at 0 V" in text.splitlines()
    vce_min, vce_max = window_vce(step_record(-30, swing=0.3))
    assert stress_line(text, "tt")["q2_vce_max_v"] == pytest.approx(vce_max, abs=1e-3)


def test_record_of_the_other_gain_fails(tmp_path):
    write_corner(tmp_path, "tt", suffix=post_tone_sweep.GAINS["low"][1])
    with pytest.raises(errors.InputError):
        post_tone_sweep.record(tmp_path, ["tt"], "high")


@pytest.mark.parametrize("status, message", [(None, "no exit status"), ("1", "exited with '1'"), ("", "exited with ''")])
def test_record_of_a_failed_run_fails(tmp_path, status, message):
    write_corner(tmp_path, "tt")
    write_corner(tmp_path, "fast_cold", status=status)
    with pytest.raises(errors.InputError, match=message):
        post_tone_sweep.record(tmp_path, ["tt", "fast_cold"])


# BAD INPUT

def test_missing_step_fails(copy):
    (copy / "tone_-20dbm.txt").unlink()
    result = run_post("post_tone_sweep.py", copy)
    assert result.returncode != 0 and not result.figures


def test_garbled_step_fails(copy):
    path = copy / "tone_-20dbm.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post("post_tone_sweep.py", copy)
    assert result.returncode != 0 and not result.figures


@pytest.mark.parametrize("drive_db", [1.0, -0.1])
def test_wrong_drive_fails(copy, drive_db):
    write_step(copy, -30, drive_db=drive_db)
    result = run_post("post_tone_sweep.py", copy)
    assert result.returncode != 0 and not result.figures
    assert "not -30 dBm" in result.stderr


@pytest.mark.parametrize("drift_db", [0.1, -0.1])
def test_unsettled_step_fails(copy, drift_db):
    write_step(copy, -12, drift_db=drift_db)
    result = run_post("post_tone_sweep.py", copy)
    assert result.returncode != 0 and not result.figures
    assert "moved" in result.stderr


def test_clipped_output_fails(copy):
    write_step(copy, -10, square=True)
    result = run_post("post_tone_sweep.py", copy)
    assert result.returncode != 0 and not result.figures
    assert "not a tone" in result.stderr


def test_no_compression_fails(tmp_path):
    write_sweep(tmp_path, {level: {"gain": 18.0} for level in LEVELS})
    result = run_post("post_tone_sweep.py", tmp_path)
    assert result.returncode != 0 and not result.figures
    assert "no 1 dB compression point" in result.stderr
