import importlib.util

import numpy as np
import pytest

from bench_post import ROOT, run_post, write_table

spec = importlib.util.spec_from_file_location("post_rfin_dc", ROOT / "benches" / "post_rfin_dc.py")
post_rfin_dc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post_rfin_dc)

NAMES = post_rfin_dc.NAMES
SLOPE = 0.05  # A/V past each knee, so that linear interpolation is exact
KNEES = {"on": (-0.7, 2.0), "off": (-0.7, 0.2), "float": (-0.7, 3.5)}
RAILS = {"on": 1.65, "off": 0.0, "float": 0.0}


def sweep(case, pad):
    """Columns of one case at the given pad voltages, with known knees and stresses."""
    low, high = KNEES[case]
    current = SLOPE * (np.maximum(pad - high, 0) - np.maximum(low - pad, 0))
    if case == "float":
        vdd = np.maximum(pad - 0.6, 0)  # the pad lifts vdd by a diode less 0.6 V
    else:
        vdd = np.full_like(pad, RAILS[case])
    dvdd = np.maximum(current, 0)
    dvss = np.maximum(-current, 0)
    q1_vce = 0.8 * vdd  # 1.4 V at vdd 1.75 V, so at 2.35 V on the floating pad
    q2_vce = 0.3 * vdd
    zero = np.zeros_like(pad)
    columns = {"pad": pad, "vdd": vdd, "into_pad": current, "rail": dvdd, "dvdd": dvdd, "dvss": dvss,
               "q1_vbe_rev": zero - 0.7, "q1_vce": q1_vce, "q2_vbe_rev": zero - 0.75,
               "q2_vbe_rev_gq2": zero - 0.8, "q2_vce": q2_vce}
    return columns


def write_case(folder, case, change=None):
    for way, pad in (("up", np.arange(0, 312) * 0.01), ("down", -np.arange(0, 151) * 0.01)):
        columns = sweep(case, pad)
        if change:
            change(way, columns)
        drive = pad * 1.0  # the sweep's own scale
        write_table(folder / f"dc_{case}_{way}.txt", NAMES, [drive] + [columns[name] for name in NAMES[1:]])


def write_run(folder, change=None):
    for case in post_rfin_dc.CASES:
        write_case(folder, case, change)
    return folder


# KNOWN ANSWERS

def test_crossings_of_a_synthetic_sweep(tmp_path):
    result = run_post("post_rfin_dc.py", write_run(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["on_up_1ua_v"] == pytest.approx(2.0 + 1e-6 / SLOPE, abs=1e-5)
    assert figures["on_up_100ua_v"] == pytest.approx(2.002, abs=1e-5)
    assert figures["on_up_10ma_v"] == pytest.approx(2.2, abs=1e-5)
    assert figures["on_down_100ua_v"] == pytest.approx(-0.702, abs=1e-5)
    assert figures["on_down_10ma_v"] == pytest.approx(-0.9, abs=1e-5)
    assert figures["off_up_10ma_v"] == pytest.approx(0.4, abs=1e-5)
    assert figures["on_rail_v"] == pytest.approx(1.65)


def test_current_at_chosen_points(tmp_path):
    figures = run_post("post_rfin_dc.py", write_run(tmp_path)).figures
    # off: the knee at 0.2 V, so 5 mA at 0.3 V over its rail of 0 V; on: 1.65 + 0.5 V
    assert figures["off_ua_at_p300mv"] == pytest.approx(5000, rel=1e-4)
    assert figures["on_ua_at_p500mv"] == pytest.approx(SLOPE * 0.15 * 1e6, rel=1e-4)
    assert figures["on_ua_at_m1000mv"] == pytest.approx(-SLOPE * 0.3 * 1e6, rel=1e-4)
    assert figures["on_ua_at_m300mv"] == 0


def test_a_floating_rail_is_rated_by_its_devices(tmp_path):
    figures = run_post("post_rfin_dc.py", write_run(tmp_path)).figures
    assert figures["float_up_q1_vce_v"] == pytest.approx(2.35, abs=1e-5)
    assert figures["float_up_vdd_v"] == pytest.approx(2.55, abs=1e-5)
    # no current past 100 uA up to the end of the sweep at 3.11 V
    assert figures["float_up_100ua_beyond_v"] == pytest.approx(3.11)
    assert "float_up_100ua_v" not in figures
    assert figures["float_q1_vce_max_v"] == pytest.approx(0.8 * (3.11 - 0.6))
    assert figures["on_up_vdd_beyond_v"] == pytest.approx(3.11)


def test_worst_within_the_window(tmp_path):
    figures = run_post("post_rfin_dc.py", write_run(tmp_path)).figures
    # Q2's reverse Vbe is the larger of its two bases
    assert figures["on_q2_vbe_rev_max_v"] == pytest.approx(-0.75)
    assert figures["on_q1_vce_window_max_v"] == pytest.approx(0.8 * 1.65)


def test_a_doubled_current_moves_the_crossing(tmp_path):
    def double(way, columns):
        for name in ("into_pad", "rail", "dvdd", "dvss"):
            columns[name] = 2 * columns[name]

    figures = run_post("post_rfin_dc.py", write_run(tmp_path, double)).figures
    assert figures["on_up_10ma_v"] == pytest.approx(2.1, abs=1e-5)
    assert figures["on_up_10ma_v"] != pytest.approx(2.2, abs=1e-3)


# REFUSALS

def test_a_swapped_pad_current_fails(tmp_path):
    def swap(way, columns):
        columns["into_pad"] = -columns["into_pad"]

    result = run_post("post_rfin_dc.py", write_run(tmp_path, swap))
    assert result.returncode == 1
    assert "twin" in result.stderr
    assert not result.figures


def test_a_twin_off_by_two_fails(tmp_path):
    def twice(way, columns):
        columns["dvss"] = 2 * columns["dvss"]

    result = run_post("post_rfin_dc.py", write_run(tmp_path, twice))
    assert result.returncode == 1
    assert "diodevss" in result.stderr


def test_a_missing_sweep_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "dc_float_down.txt").unlink()
    result = run_post("post_rfin_dc.py", tmp_path)
    assert result.returncode == 1
    assert "dc_float_down.txt" in result.stderr


def test_a_garbled_sweep_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "dc_on_up.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan?", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post("post_rfin_dc.py", tmp_path)
    assert result.returncode == 1
    assert "line 6" in result.stderr


def test_a_sweep_that_does_not_start_at_rest_fails(tmp_path):
    def shifted(way, columns):
        columns["pad"] = columns["pad"] + (0.3 if way == "up" else -0.3)

    result = run_post("post_rfin_dc.py", write_run(tmp_path, shifted))
    assert result.returncode == 1


def test_a_pad_that_turns_back_fails(tmp_path):
    def folded(way, columns):
        columns["pad"][100:] = columns["pad"][100] - 0.001 * np.arange(columns["pad"].size - 100) * (1 if way == "up" else -1)

    result = run_post("post_rfin_dc.py", write_run(tmp_path, folded))
    assert result.returncode == 1
    assert "pad" in result.stderr


def test_current_at_rest_fails(tmp_path):
    def leaky(way, columns):
        for name in ("into_pad", "rail", "dvdd"):
            columns[name] = columns[name] + 2e-6

    result = run_post("post_rfin_dc.py", write_run(tmp_path, leaky))
    assert result.returncode == 1
    assert "at rest" in result.stderr


def test_no_run_folder_fails():
    result = run_post("post_rfin_dc.py", ROOT / "tests" / "cases" / "no_such_folder")
    assert result.returncode == 1


def test_crossing_interpolates_between_points():
    pad = np.array([0.0, 0.1, 0.2, 0.3])
    values = np.array([0.0, 1.0, 3.0, 7.0])
    assert post_rfin_dc.crossing(pad, values, 0, 2.0, 1) == pytest.approx(0.15)
    assert post_rfin_dc.crossing(pad, values, 0, 8.0, 1) is None
    assert post_rfin_dc.crossing(pad, values[::-1], 3, 2.0, -1) == pytest.approx(0.15)
