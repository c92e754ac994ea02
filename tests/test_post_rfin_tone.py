import importlib.util
import math
import sys

import numpy as np
import pytest

from bench_post import ROOT, run_post, write_table

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("post_rfin_tone", ROOT / "benches" / "post_rfin_tone.py")
post_rfin_tone = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post_rfin_tone)

FREQUENCY = 5.2e9
NAMES = post_rfin_tone.NAMES
STEP = 2e-12  # as the deck writes, which reads a peak within 0.06 %


def record(level, floating=False, drive_db=0.0, base_drift_v=0.0, dvss_scale=1.0, rail_scale=1.0):
    """Columns of one step with known peaks: Q1's reverse Vbe peaks at 0.3 V plus 0.05 V per dB over
    -10 dBm, diodevdd carries a half sine of 1 mA per dB over -10 dBm and diodevss the other half at
    twice that."""
    time = np.arange(160e-9, 200e-9 + 1e-15, STEP)
    phase = 2 * np.pi * FREQUENCY * time
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** ((level + drive_db) / 10))
    over = level + 10
    swing = 0.3 + 0.05 * over
    drift = base_drift_v * (time - 200e-9) / 20e-9
    base = -0.2 - (swing - 0.2) * np.sin(phase) + drift
    emit = np.zeros_like(time)
    mid = 0.05 + 0.01 * np.sin(phase)
    coll = 0.1 + 0.02 * np.sin(phase)
    cbase = 0.06 + 0.0 * time
    gq2 = 0.08 + 0.0 * time
    dvdd = 1e-3 * over * np.maximum(np.sin(phase), 0)
    dvss = 2e-3 * over * np.maximum(-np.sin(phase), 0) * dvss_scale
    into_pad = dvdd - dvss / dvss_scale
    rail = dvdd * rail_scale
    pad = 0.5 * np.sin(phase)
    vdd = np.full_like(time, 0.4 if floating else 0.001)
    mirror = np.full_like(time, -0.05)
    supply = np.full_like(time, 1e12 if floating else 1.0)
    columns = {"time": time, "source": emf * np.sin(phase), "pad": pad, "vdd": vdd, "mirror": mirror,
               "into_pad": into_pad, "rail": rail, "dvdd": dvdd, "dvss": dvss, "emit": emit, "base": base,
               "mid": mid, "coll": coll, "cbase": cbase, "gq2": gq2, "supply": supply}
    return [columns[name] for name in NAMES]


def write_run(folder, **changes):
    special = changes.pop("at", None)
    for level in post_rfin_tone.LEVELS_DBM:
        options = changes if special is None or level == special else {}
        write_table(folder / f"tone_{level}dbm.txt", NAMES, record(level, **options))
    return folder


@pytest.fixture(scope="module")
def grounded(tmp_path_factory):
    return run_post("post_rfin_tone.py", write_run(tmp_path_factory.mktemp("off")))


# KNOWN ANSWERS

def test_peaks_and_means_of_each_step(grounded):
    assert grounded.returncode == 0, grounded.stderr
    figures = grounded.figures
    assert figures["off_m10_q1_vbe_rev_v"] == pytest.approx(0.3, rel=1e-3)
    assert figures["off_p4_q1_vbe_rev_v"] == pytest.approx(1.0, rel=1e-3)
    assert figures["off_p10_dvdd_peak_ma"] == pytest.approx(20.0, rel=1e-3)
    assert figures["off_p10_dvdd_mean_ma"] == pytest.approx(20.0 / math.pi, rel=1e-3)
    assert figures["off_p10_dvss_peak_ma"] == pytest.approx(40.0, rel=1e-3)
    assert figures["off_p10_dvss_mean_ma"] == pytest.approx(40.0 / math.pi, rel=1e-3)
    assert figures["off_p0_q1_vce_v"] == pytest.approx(0.06, rel=1e-3)
    assert figures["off_p0_q2_vce_v"] == pytest.approx(0.06, rel=1e-3)
    # Q2's reverse Vbe is mid over the lower of its two bases
    assert figures["off_p0_q2_vbe_rev_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["off_p0_pad_min_v"] == pytest.approx(-0.5, rel=1e-3)
    assert figures["off_m2_settled"] == 1


def test_a_floating_supply_names_its_case(tmp_path):
    result = run_post("post_rfin_tone.py", write_run(tmp_path, floating=True))
    assert result.returncode == 0, result.stderr
    assert result.figures["float_m10_vdd_max_v"] == pytest.approx(0.4)
    assert not [name for name in result.figures if name.startswith("off_")]


def test_a_drifting_base_is_not_settled(tmp_path):
    result = run_post("post_rfin_tone.py", write_run(tmp_path, base_drift_v=0.5e-3, at=6))
    assert result.returncode == 0, result.stderr
    assert result.figures["off_p6_settled"] == 0
    assert result.figures["off_p6_drift_mv"] == pytest.approx(0.5, rel=0.02)
    assert result.figures["off_p4_settled"] == 1


def test_a_base_drifting_under_the_tolerance_is_settled(tmp_path):
    result = run_post("post_rfin_tone.py", write_run(tmp_path, base_drift_v=0.05e-3, at=6))
    assert result.figures["off_p6_settled"] == 1
    assert result.figures["off_p6_drift_mv"] == pytest.approx(0.05, rel=0.02)


# REFUSALS

def test_a_drive_2_db_off_fails(tmp_path):
    result = run_post("post_rfin_tone.py", write_run(tmp_path, drive_db=2.0, at=0))
    assert result.returncode == 1
    assert "dBm" in result.stderr
    assert not result.figures


def test_a_twin_off_by_two_fails(tmp_path):
    result = run_post("post_rfin_tone.py", write_run(tmp_path, dvss_scale=2.0, at=8))
    assert result.returncode == 1
    assert "diodevss" in result.stderr


def test_a_rail_of_the_other_sign_fails(tmp_path):
    result = run_post("post_rfin_tone.py", write_run(tmp_path, rail_scale=-1.0, at=8))
    assert result.returncode == 1
    assert "diodevdd" in result.stderr


def test_steps_of_both_supplies_fail(tmp_path):
    result = run_post("post_rfin_tone.py", write_run(tmp_path, floating=True, at=4))
    assert result.returncode == 1
    assert "both" in result.stderr


def test_a_missing_step_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "tone_2dbm.txt").unlink()
    result = run_post("post_rfin_tone.py", tmp_path)
    assert result.returncode == 1
    assert "tone_2dbm.txt" in result.stderr


def test_a_truncated_step_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "tone_-4dbm.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-2000] + [lines[-2000][:40]]) + "\n")
    result = run_post("post_rfin_tone.py", tmp_path)
    assert result.returncode == 1
    assert "tone_-4dbm.txt" in result.stderr


def test_a_record_shorter_than_two_gaps_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "tone_6dbm.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[2000:]) + "\n")
    result = run_post("post_rfin_tone.py", tmp_path)
    assert result.returncode == 1
    assert "too short" in result.stderr
