import importlib.util
import math
import re
import sys

import numpy as np
import pytest

from bench_post import ROOT, run_post, write_table
from conftest import CASES
from ovafront import errors

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("post_twotone", ROOT / "benches" / "post_twotone.py")
post_twotone = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post_twotone)

SPACING = 100e6
F1, F2 = 5.15e9, 5.25e9
NAMES = ["time", "source", "output"]
TONE = 0.16
VARIABLES = {"SIGNOFF_SPACING": "1e+08", "SIGNOFF_PIN": "-30"}
LISTING = (CASES / "twotone_option_listing.txt").read_text()  # ngspice's option command after a run


def emf_of(level):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))


def run_record(level=-30, lower_dbc=-40.0, upper_dbc=-46.0, tone=TONE, stop=220e-9, drift_db=0.0, seed=3,
               uneven=False):
    """A run kept from 100 ns in even steps of 8 ps but the last, as ngspice ends it, its
    products at random phases; drift_db moves the lower product over the last 20 ns."""
    rng = np.random.default_rng(seed)
    if uneven:
        steps = rng.uniform(0.2, 1.8, 14000)
        time = 100e-9 + np.concatenate([[0], np.cumsum(steps)]) / np.sum(steps) * (stop - 100e-9)
    else:
        step, first = 8e-12, 100e-9 + 3.2e-12
        time = np.append(first + np.arange(math.floor((stop - first) / step) + 1) * step, stop)
    emf = emf_of(level)
    source = emf * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))
    drift = 10 ** (drift_db * (time - stop) / 20e-9 / 20)
    output = np.full_like(time, 0.7)
    parts = [(F1, tone), (F2, tone), (2 * F1 - F2, tone * 10 ** (lower_dbc / 20) * drift),
             (2 * F2 - F1, tone * 10 ** (upper_dbc / 20)), (F2 - F1, 3e-3), (2 * F1, 2e-3), (F1 + F2, 4e-3)]
    for frequency, amplitude in parts:
        output += amplitude * np.cos(2 * np.pi * frequency * time + rng.uniform(0, 2 * np.pi))
    return [time, source, output]


def listing(reltol="1e-06", vntol="1e-10", trtol="700.000000"):
    text = LISTING.replace("reltol      (current) = 1e-06", f"reltol      (current) = {reltol}")
    text = text.replace("trtol = 700.000000", f"trtol = {trtol}")
    return text.replace("vntol       (voltage) = 1e-10", f"vntol       (voltage) = {vntol}")


def write_run(folder, log=None, **changes):
    write_table(folder / "twotone.txt", NAMES, run_record(**changes))
    (folder / "run.log").write_text("Circuit: * run\n" + (listing() if log is None else log))
    return folder


# KNOWN ANSWERS

@pytest.mark.parametrize("lower, upper, worse", [(-40.0, -46.0, "lower"), (-46.0, -40.0, "upper")])
def test_known_run(tmp_path, lower, upper, worse):
    write_run(tmp_path, lower_dbc=lower, upper_dbc=upper)
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert figures[f"iip3_{worse}_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert figures["im3_lower_dbc"] == pytest.approx(lower, abs=0.01)
    assert figures["im3_upper_dbc"] == pytest.approx(upper, abs=0.01)
    assert figures["gain_lower_db"] == pytest.approx(20 * math.log10(2 * TONE / emf_of(-30)), abs=0.01)
    assert figures["settle_shift_db"] < 0.01
    assert (figures["reltol"], figures["vntol"], figures["abstol"], figures["trtol"]) == (1e-6, 1e-10, 1e-12, 700)


def test_level_moves_the_available_power(tmp_path):
    write_run(tmp_path, level=-40, lower_dbc=-60.0, upper_dbc=-66.0, tone=TONE / math.sqrt(10))
    result = run_post("post_twotone.py", tmp_path, {**VARIABLES, "SIGNOFF_PIN": "-40"})
    assert result.returncode == 0, result.stderr
    assert result.figures["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)


@pytest.mark.parametrize("spacing, length", [(1e6, 1e-6), (10e6, 100e-9), (100e6, 100e-9), (25e6, 3 / 25e6)])
def test_window_holds_whole_beats(spacing, length):
    assert post_twotone.window(spacing) == pytest.approx(length, rel=1e-12)


# REFUSED RUNS

def test_wrong_drive_fails(tmp_path):
    write_run(tmp_path, level=-29)
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode != 0 and not result.figures
    assert "not -30 dBm" in result.stderr


@pytest.mark.parametrize("drift_db", [0.5, -0.5])
def test_unsettled_run_fails(tmp_path, drift_db):
    write_run(tmp_path, drift_db=drift_db)
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode != 0 and not result.figures
    assert "moved by" in result.stderr


def test_run_too_short_fails(tmp_path):
    write_run(tmp_path, stop=215e-9)
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode != 0 and not result.figures
    assert "settling" in result.stderr


def test_uneven_steps_fail(tmp_path):
    write_run(tmp_path, uneven=True)
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode != 0 and not result.figures
    assert "time steps in the windows differ from the median" in result.stderr


def test_one_cut_step_inside_the_window_fails(tmp_path):
    time, source, output = run_record()
    time = np.insert(time, 10000, (time[9999] + time[10000]) / 2)
    write_table(tmp_path / "twotone.txt", NAMES, [time, np.insert(source, 10000, source[9999]),
                                                  np.insert(output, 10000, output[9999])])
    with pytest.raises(errors.InputError, match="2 of 15000 time steps"):
        post_twotone.reading(tmp_path, SPACING, -30)


def test_short_last_step_passes(tmp_path):
    time = run_record()[0]
    steps = np.diff(time)
    assert steps[-1] == pytest.approx(4.8e-12, rel=1e-6)
    assert np.ptp(steps[:-1]) < 1e-15
    write_run(tmp_path)
    assert post_twotone.reading(tmp_path, SPACING, -30)[0].iip3_dbm == pytest.approx(-10.0, abs=0.01)


def test_wrong_spacing_fails(tmp_path):
    # read as 10 MHz apart, the run holds less than one beat period
    write_run(tmp_path)
    result = run_post("post_twotone.py", tmp_path, {**VARIABLES, "SIGNOFF_SPACING": "1e+07"})
    assert result.returncode != 0 and not result.figures


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text(listing())
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode != 0 and not result.figures
    assert "no such" in result.stderr


def test_garbled_waveform_fails(tmp_path):
    path = write_run(tmp_path) / "twotone.txt"
    lines = path.read_text().splitlines()
    lines[900] = lines[900].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode != 0 and not result.figures
    assert "line 901" in result.stderr


# TOLERANCES

def test_listed_tolerances():
    assert post_twotone.tolerances(CASES / "twotone_option_listing.txt") == {
        "reltol": 1e-6, "vntol": 1e-10, "abstol": 1e-12, "trtol": 700}


@pytest.mark.parametrize("reltol, vntol, message", [
    ("0.0001", "1e-10", "reltol=0.0001, needs 1e-06"),
    ("1e-05", "1e-10", "reltol=1e-05, needs 1e-06"),
    ("1e-06", "1e-06", "vntol=1e-06, needs 1e-10"),
    ("1e-06", "1e-09", "vntol=1e-09, needs 1e-10"),
])
def test_loose_tolerances_fail(tmp_path, reltol, vntol, message):
    write_run(tmp_path, log=listing(reltol, vntol))
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode != 0 and not result.figures
    assert message in result.stderr


def test_tighter_tolerances_pass(tmp_path):
    write_run(tmp_path, log=listing("1e-07", "1e-12"))
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode == 0, result.stderr
    assert (result.figures["reltol"], result.figures["vntol"]) == (1e-7, 1e-12)


@pytest.mark.parametrize("log, message", [
    ("Note: Simulation executed from .control section\n", "listed no reltol, vntol, abstol, trtol"),
    (LISTING.replace("vntol       (voltage) = 1e-10\n", ""), "listed no vntol"),
    (listing(reltol="1e-O6"), "'1e-O6', not a number"),
    (LISTING + LISTING, "listed more than once"),
])
def test_garbled_listing_fails(tmp_path, log, message):
    write_run(tmp_path, log=log)
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode != 0 and not result.figures
    assert message in result.stderr


def test_missing_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(errors.InputError, match="no such log"):
        post_twotone.tolerances(tmp_path / "run.log")
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode != 0 and not result.figures


@pytest.mark.parametrize("name", ["SIGNOFF_SPACING", "SIGNOFF_PIN"])
def test_missing_parameter_fails(tmp_path, name, monkeypatch):
    write_run(tmp_path)
    monkeypatch.delenv(name, raising=False)
    variables = {key: value for key, value in VARIABLES.items() if key != name}
    result = run_post("post_twotone.py", tmp_path, variables)
    assert result.returncode != 0 and not result.figures
    assert f"{name} is not set" in result.stderr


def test_parameter_not_a_number(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PIN", "minus thirty")
    with pytest.raises(errors.InputError, match="not a number"):
        post_twotone.parameter("pin")


# TOLERANCES THAT NGSPICE RUNS WITH
# signoff writes the [spice] options of signoff/lna.toml as an .option line at the top of
# every deck, before the deck's own lines, as in each run.sp under build/.

CLIPPER = """\
v1 in 0 dc 0 sin(0 0.5 1e9)
r1 in a 1k
d1 a 0 dmod
c1 a 0 1p
.model dmod d is=1e-14
.control
set num_threads=1
tran 1n 50n 0 10n
rusage tranpoints
option
.endc
.end
"""


def deck_options():
    lines = [line for line in (ROOT / "benches" / "twotone.sp").read_text().splitlines()
             if line.lower().startswith(".option")]
    assert len(lines) == 1
    return lines[0]


def signoff_options():
    found = re.findall(r'^options = "(.*)"$', (ROOT / "signoff" / "lna.toml").read_text(), re.MULTILINE)
    assert len(found) == 1 and "reltol=1e-4" in found[0].split()
    return ".option seed=1 " + found[0]


def clipper_run(tmp_path, name, options):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"* {name}\n" + "".join(line + "\n" for line in options) + CLIPPER)
    output = post_twotone.run_listed(deck)
    points = re.findall(r"^Transient timepoints = (\d+)$", output, re.MULTILINE)
    assert len(points) == 1, output
    return int(points[0]), post_twotone.tolerances(tmp_path / f"{name}.log")


def test_the_last_options_line_sets_reltol(tmp_path):
    # The step of this clipper follows reltol, so the count of time points tells which
    # line the simulator took, apart from what the listing says. $reltol would read
    # 1e-4 in the last run, the first line's value.
    loose_points, loose = clipper_run(tmp_path, "loose", [".option reltol=1e-4"])
    tight_points, tight = clipper_run(tmp_path, "tight", [".options reltol=1e-6"])
    both_points, both = clipper_run(tmp_path, "loose_then_tight", [".option reltol=1e-4", ".options reltol=1e-6"])
    assert (loose["reltol"], tight["reltol"], both["reltol"]) == (1e-4, 1e-6, 1e-6)
    assert both_points == tight_points > 2 * loose_points


def test_the_deck_options_override_signoff(tmp_path):
    deck_points, deck = clipper_run(tmp_path, "deck_only", [deck_options()])
    both_points, both = clipper_run(tmp_path, "signoff_then_deck", [signoff_options(), deck_options()])
    assert both == deck == {"reltol": post_twotone.RELTOL, "vntol": post_twotone.VNTOL, "abstol": 1e-12,
                            "trtol": post_twotone.TRTOL}
    assert both_points == deck_points
    post_twotone.check_tolerances(both, "deck")
    _, reversed_order = clipper_run(tmp_path, "deck_then_signoff", [deck_options(), signoff_options()])
    assert reversed_order["reltol"] == 1e-4


def test_the_deck_lists_its_tolerances_after_the_run():
    control = (ROOT / "benches" / "twotone.sp").read_text().split(".control", 1)[1].splitlines()
    commands = [line.strip() for line in control if line.strip() and not line.startswith("*")]
    assert commands.index("option") > next(number for number, line in enumerate(commands) if line.startswith("tran "))
