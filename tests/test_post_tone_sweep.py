import importlib.util
import math
import shutil

import numpy as np
import pytest

from bench_post import ROOT, run_post, write_table
from ovafront import errors

spec = importlib.util.spec_from_file_location("post_tone_sweep", ROOT / "benches" / "post_tone_sweep.py")
post_tone_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post_tone_sweep)

FREQUENCY = 5.2e9
LEVELS = list(range(-40, -9, 2))
NAMES = ["time", "source", "output", "coll", "mid"]
MID = 0.6


def straight_gain(level):
    """18 dB up to -22 dBm, then 0.2 dB lower per dB: P1dB at -17 dBm in, 0 dBm out."""
    return 18.0 if level <= -22 else 18.0 - 0.2 * (level + 22)


def swing_of(level):
    return 0.01 * 10 ** ((level + 40) / 40)  # 10 mV at -40 dBm, 56 mV at -10 dBm


def step_record(level, gain=None, swing=None, drive_db=0.0, drift_db=0.0, square=False):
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
    return [time, emf * np.sin(phase), output, coll, mid]


def window_vce(record):
    time, _, _, coll, mid = record
    window = time >= time[-1] - 10 / FREQUENCY
    vce = (coll - mid)[window]
    return vce.min(), vce.max()


def write_step(folder, level, **changes):
    write_table(folder / f"tone_{level}dbm.txt", NAMES, step_record(level, **changes))


def write_sweep(folder, changes=None):
    for level in LEVELS:
        write_step(folder, level, **(changes or {}).get(level, {}))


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


@pytest.mark.parametrize("header, kind", [("* lna_core", "schematic"), ("* lna_core, extracted by Magic", "extraction")])
def test_record_names_the_netlist(tmp_path, header, kind):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "cells.spice").write_text("* The cells of bench tone_sweep\n%s\n" % header)
    assert post_tone_sweep.netlist(folder) == kind


def test_record_without_a_cells_file_fails(tmp_path):
    with pytest.raises(errors.InputError, match="no cells file"):
        post_tone_sweep.netlist(tmp_path)


@pytest.mark.parametrize("widest", [-30, -10])
def test_record_takes_extremes_over_steps(tmp_path, widest):
    folder = tmp_path / "tt" / "spec" / "tone_sweep" / "tt"
    folder.mkdir(parents=True)
    changes = {level: {"swing": 0.3 if level == widest else 0.05} for level in LEVELS}
    write_sweep(folder, changes)
    (folder / "cells.spice").write_text("* The cells of bench tone_sweep\n* lna_core, extracted by Magic\n")
    text = post_tone_sweep.record(tmp_path, ["tt"])
    assert text.startswith("# made by: make tone-sweep")
    assert "simulated as its extraction" in text.splitlines()[1]
    summary = text.split("COMPRESSION\n")[1].splitlines()[1].split()
    assert summary[0] == "tt"
    assert [float(value) for value in summary[1:4]] == pytest.approx([18.0, -17.0, 0.0], abs=0.01)
    vce_min, vce_max = window_vce(step_record(widest, swing=0.3))
    assert float(summary[4]) == pytest.approx(vce_min, abs=1e-3)
    assert float(summary[5]) == pytest.approx(vce_max, abs=1e-3)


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
