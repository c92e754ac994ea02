import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ovafront.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post_ramp.py"

spec = importlib.util.spec_from_file_location("post_ramp", POST)
post_ramp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post_ramp)

RAMP_START = 5e-6
RAMP_END = 6e-6
VDD = 1.5
REFERENCE = 250e-6
REFERENCE_RAMPS = {"with": (5e-6, 6e-6), "before": (0.0, 1e-6), "after": (25e-6, 26e-6), "open": None}
CORE_FINAL = 5e-3
SETTLE_TAU = {"with": 1e-6, "before": 0.4e-6, "after": 0.7e-6, "open": 2e-6}
SUPPLY_FINAL = 5.2e-3
DROP = 21.5e-3


def settle(order):
    """Known time for 1 + 0.1 exp(-t / tau) to enter the 1% band, in us."""
    return SETTLE_TAU[order] * math.log(10) * 1e6


def ramp(t, start, end, final):
    return final * np.clip((t - start) / (end - start), 0, 1)


def record(order, q1_peak=0.8, q2_peak=0.7, peak_time=10e-6, end=50e-6, reference_ramp=None):
    """One run of the bench with known figures, sampled every 10 ns.

    The core current settles from the later of the two ramp ends, with the order's own time constant.
    """
    t = np.linspace(0, end, int(round(end / 10e-9)) + 1)
    emf = ramp(t, RAMP_START, RAMP_END, VDD)
    reference_ramp = reference_ramp or REFERENCE_RAMPS[order]
    if reference_ramp is None:
        reference = np.zeros_like(t)
    else:
        reference = ramp(t, *reference_ramp, REFERENCE)
    start = max(RAMP_END, REFERENCE_RAMPS[order][1]) if REFERENCE_RAMPS[order] else RAMP_END
    after = np.clip(t - start, 0, None)
    core = np.where(t < start, 0.02 * CORE_FINAL, CORE_FINAL * (1 + 0.1 * np.exp(-after / SETTLE_TAU[order])))
    supply = np.where(t < 40e-6, 2 * SUPPLY_FINAL, SUPPLY_FINAL)
    pin = 0.99 * emf
    vtank = pin - np.where(t < 40e-6, 3 * DROP, DROP)
    bump = np.exp(-(((t - peak_time) / 0.2e-6) ** 2))
    vce_q1 = 0.6 + (q1_peak - 0.6) * bump
    vce_q2 = 0.5 + (q2_peak - 0.5) * bump
    return {"time": t, "supply_emf": emf, "reference": reference, "vce_q1": vce_q1, "vce_q2": vce_q2,
            "core": core, "supply": supply, "pin": pin, "vtank": vtank}


def write(folder, order, vectors):
    names = post_ramp.VECTORS
    table = np.column_stack([vectors[name] for name in names])
    np.savetxt(folder / ("ramp_%s.dat" % order), table, fmt="%.10e", header=" ".join(names), comments="")


def write_all(folder, peaks=None):
    peaks = peaks or {}
    for order in post_ramp.ORDERS:
        write(folder, order, record(order, *peaks.get(order, (0.8, 0.7))))


# KNOWN ANSWERS

def test_ramp_end():
    t = np.linspace(0, 50e-6, 5001)
    emf = VDD * np.clip((t - RAMP_START) / 1e-6, 0, 1)
    assert post_ramp.ramp_end(t, emf) == pytest.approx(RAMP_END, abs=1e-12)


def test_ramp_end_of_a_late_reference():
    t = np.linspace(0, 50e-6, 5001)
    reference = ramp(t, 25e-6, 26e-6, REFERENCE)
    assert post_ramp.ramp_end(t, reference, "reference current") == pytest.approx(26e-6, abs=1e-12)


def test_ramp_end_refuses_a_supply_that_is_up_at_the_start():
    t = np.linspace(0, 50e-6, 5001)
    with pytest.raises(InputError):
        post_ramp.ramp_end(t, np.full_like(t, VDD))


@pytest.mark.parametrize("shape", ["still ramping", "dips after", "overshoots", "ends at zero"])
def test_ramp_end_refuses_a_ramp_that_does_not_hold_its_end(shape):
    t = np.linspace(0, 50e-6, 5001)
    wave = ramp(t, 25e-6, 26e-6, REFERENCE)
    if shape == "still ramping":
        wave = ramp(t, 25e-6, 50e-6, REFERENCE)
    elif shape == "dips after":
        wave[(t > 30e-6) & (t < 31e-6)] *= 0.9
    elif shape == "overshoots":
        wave = wave * (1 + 0.2 * np.exp(-np.clip(t - 26e-6, 0, None) / 1e-6) * (t >= 26e-6))
    else:
        wave = wave * (t < 40e-6)
    with pytest.raises(InputError):
        post_ramp.ramp_end(t, wave, "reference current")


def test_figures(tmp_path):
    write_all(tmp_path)
    figures = dict(post_ramp.figures(str(tmp_path)))
    assert figures["vce_peak_v"] == pytest.approx(0.8, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(settle("with"), rel=1e-3)
    assert figures["settle_before_us"] == pytest.approx(settle("before"), rel=1e-3)
    assert figures["settle_after_us"] == pytest.approx(settle("after"), rel=1e-3)
    assert figures["power_mw"] == pytest.approx(0.99 * VDD * SUPPLY_FINAL * 1e3, rel=1e-9)
    assert figures["filter_drop_mv"] == pytest.approx(DROP * 1e3, rel=1e-9)
    for order in post_ramp.ORDERS:
        assert figures["vce_q1_%s_v" % order] == pytest.approx(0.8, abs=1e-6)
        assert figures["vce_q2_%s_v" % order] == pytest.approx(0.7, abs=1e-6)


# The early run counts from the supply's end and the late run from the reference's. Each
# record is built so that the other edge gives an answer 5 or 20 us away.
@pytest.mark.parametrize("order, figure, wrong_start", [
    ("before", "settle_before_us", REFERENCE_RAMPS["before"][1]),
    ("after", "settle_after_us", RAMP_END),
])
def test_settling_counts_from_the_later_edge(tmp_path, order, figure, wrong_start):
    write_all(tmp_path)
    run = record(order)
    wrong = post_ramp.core_settle(run, wrong_start) * 1e6
    assert wrong != pytest.approx(settle(order), abs=1.0)
    figures = dict(post_ramp.figures(str(tmp_path)))
    assert figures[figure] == pytest.approx(settle(order), rel=1e-3)


# WORST OF THE FOUR RUNS

@pytest.mark.parametrize("peaks", [
    {"with": (0.9, 0.7), "before": (0.8, 0.7), "after": (1.2, 0.7)},
    {"with": (1.2, 0.7), "before": (0.8, 0.7), "after": (0.9, 0.7)},
    {"with": (0.7, 0.9), "before": (0.7, 1.2), "after": (0.7, 0.8)},
    {"with": (0.7, 0.8), "before": (0.7, 0.9), "after": (1.2, 0.7)},
    {"with": (0.9, 0.7), "before": (0.8, 0.7), "after": (0.9, 0.7), "open": (1.2, 0.7)},
    {"with": (0.7, 0.8), "before": (0.7, 0.9), "after": (0.7, 0.8), "open": (0.7, 1.2)},
])
def test_vce_peak_is_the_highest_of_either_device_in_any_order(tmp_path, peaks):
    write_all(tmp_path, peaks)
    figures = dict(post_ramp.figures(str(tmp_path)))
    assert figures["vce_peak_v"] == pytest.approx(1.2, abs=1e-6)


# ORDER OF THE RAMPS

@pytest.mark.parametrize("order, reference_ramp", [
    ("before", REFERENCE_RAMPS["after"]),
    ("after", REFERENCE_RAMPS["before"]),
    ("with", REFERENCE_RAMPS["before"]),
    ("with", REFERENCE_RAMPS["after"]),
    ("before", REFERENCE_RAMPS["with"]),
    ("after", REFERENCE_RAMPS["with"]),
])
def test_run_in_the_wrong_order_fails(tmp_path, order, reference_ramp):
    write_all(tmp_path)
    write(tmp_path, order, record(order, reference_ramp=reference_ramp))
    with pytest.raises(InputError):
        post_ramp.figures(str(tmp_path))


@pytest.mark.parametrize("reference_ramp", [REFERENCE_RAMPS["with"], REFERENCE_RAMPS["after"], (40e-6, 41e-6)])
def test_open_run_with_a_reference_fails(tmp_path, reference_ramp):
    write_all(tmp_path)
    write(tmp_path, "open", record("open", reference_ramp=reference_ramp))
    with pytest.raises(InputError):
        post_ramp.figures(str(tmp_path))


def test_open_run_with_its_reference_swapped_for_another_fails(tmp_path):
    write_all(tmp_path)
    write(tmp_path, "with", record("open"))
    with pytest.raises(InputError):
        post_ramp.figures(str(tmp_path))


def test_early_and_late_runs_swapped_fail(tmp_path):
    write_all(tmp_path)
    write(tmp_path, "before", record("after"))
    write(tmp_path, "after", record("before"))
    with pytest.raises(InputError):
        post_ramp.figures(str(tmp_path))


# BAD INPUT

@pytest.mark.parametrize("order", ["before", "open"])
def test_missing_run(tmp_path, order):
    write_all(tmp_path)
    (tmp_path / ("ramp_%s.dat" % order)).unlink()
    with pytest.raises(InputError):
        post_ramp.figures(str(tmp_path))


@pytest.mark.parametrize("order, column", [("with", "vtank"), ("after", "reference"), ("before", "supply_emf")])
def test_missing_column(tmp_path, order, column):
    write_all(tmp_path)
    path = tmp_path / ("ramp_%s.dat" % order)
    lines = path.read_text().splitlines()
    index = post_ramp.VECTORS.index(column)
    lines = [" ".join(field for number, field in enumerate(line.split()) if number != index) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError):
        post_ramp.figures(str(tmp_path))


def test_renamed_column(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "ramp_after.dat"
    path.write_text(path.read_text().replace("reference", "iref", 1))
    with pytest.raises(InputError):
        post_ramp.figures(str(tmp_path))


def test_garbled_run(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "ramp_after.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError):
        post_ramp.figures(str(tmp_path))


def test_garbled_reference(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "ramp_before.dat"
    lines = path.read_text().splitlines()
    index = post_ramp.VECTORS.index("reference")
    fields = lines[3000].split()
    fields[index] = "250u"
    lines[3000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError):
        post_ramp.figures(str(tmp_path))


def test_stalled_run(tmp_path):
    write_all(tmp_path)
    write(tmp_path, "before", record("before", end=30e-6))
    with pytest.raises(InputError):
        post_ramp.figures(str(tmp_path))


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment["PYTHONPATH"] = os.pathsep.join([str(ROOT)] + [p for p in sys.path if p])
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_all(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "vce_peak_v = 0.8" in result.stdout
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["settle_before_us"]) == pytest.approx(settle("before"), rel=1e-3)
    assert float(printed["settle_after_us"]) == pytest.approx(settle("after"), rel=1e-3)


def test_script_fails_and_prints_no_number(tmp_path):
    write_all(tmp_path)
    (tmp_path / "ramp_with.dat").write_text("time vce_q1\n0 garbled\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
