import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
_spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)

ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
INDUCTOR = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)


def draw(path, *boxes, top="lna_core"):
    """Write a flat GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    cell = layout.create_cell(top)
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def ptap(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def latchup(path):
    return rules.latchup(*rules.load(path))


def wide(path, rule):
    _, _, layer, space, width, run = next(entry for entry in rules.WIDE_METAL if entry[0] == rule)
    return rules.wide_space(*rules.load(path), layer, space, width, run)


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


# LU.B
@pytest.mark.parametrize("x, distance", [(12, 12.0), (30, 30.0)])
def test_latchup_farthest_point(tmp_path, x, distance):
    # The near edge is 1 um closer, so a nearest-edge measure reads 1 um short.
    gds = draw(tmp_path / "a.gds", (ACTIV, 0, 0, 1, 1), *ptap(x, 0, x + 1, 1))
    found, where = latchup(gds)
    assert found == pytest.approx(distance, abs=0.005)
    assert rules.LATCHUP_DISTANCE - found == pytest.approx(20.0 - distance, abs=0.005)
    assert where.to_dtype(0.001).x == pytest.approx(0.0, abs=0.01)


def test_latchup_is_euclidean(tmp_path):
    gds = draw(tmp_path / "a.gds", (ACTIV, 0, 0, 1, 1), *ptap(13, 13, 14, 14))
    assert latchup(gds)[0] == pytest.approx(13 * math.sqrt(2), abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_latchup_farthest_region_in_both_orders(tmp_path, order):
    regions = [(ACTIV, -12, 0, -11, 1), (ACTIV, 16, 0, 17, 1)][::order]
    gds = draw(tmp_path / "a.gds", *regions, *ptap(0, 0, 1, 1))
    assert latchup(gds)[0] == pytest.approx(16.0, abs=0.005)


def test_tie_drawn_with_nsd_is_no_tie(tmp_path):
    gds = draw(tmp_path / "a.gds", (ACTIV, 0, 0, 1, 1), (ACTIV, 12, 0, 13, 1), (NSD, 11.9, -0.1, 13.1, 1.1))
    assert math.isinf(latchup(gds)[0])


def test_tie_in_nwell_is_no_tie(tmp_path):
    gds = draw(tmp_path / "a.gds", (ACTIV, 0, 0, 1, 1), *ptap(4, 0, 5, 1), (NWELL, 3, -1, 6, 2),
               *ptap(12, 0, 13, 1))
    assert latchup(gds)[0] == pytest.approx(12.0, abs=0.005)


def test_no_nact_fet(tmp_path):
    gds = draw(tmp_path / "a.gds", (ACTIV, 0, 0, 1, 1), (NSD_BLOCK, -0.1, -0.1, 1.1, 1.1),
               (ACTIV, 40, 0, 41, 1), (NWELL, 39, -1, 42, 2), *ptap(80, 0, 81, 1))
    assert latchup(gds) is None


# WIDE METAL
def test_wide_metal2_neighbour(tmp_path):
    gds = draw(tmp_path / "a.gds", (METAL2, 0, 0, 2, 20), (METAL2, 2.5, 0, 2.7, 10))
    least, _ = wide(gds, "M2.e")
    assert least == pytest.approx(0.5, abs=0.001)
    assert least - 0.24 == pytest.approx(0.26, abs=0.001)
    assert wide(gds, "M2.f") is None
    assert wide(gds, "M3.e") is None


def test_neighbour_on_another_layer_does_not_count(tmp_path):
    gds = draw(tmp_path / "a.gds", (METAL2, 0, 0, 2, 20), (METAL3, 2.1, 0, 2.3, 10))
    assert wide(gds, "M2.e") == (None, None)
    assert wide(gds, "M3.e") is None


@pytest.mark.parametrize("width, counted", [(0.39, False), (0.40, True)])
def test_width_must_exceed(tmp_path, width, counted):
    gds = draw(tmp_path / "a.gds", (METAL2, 0, 0, width, 20), (METAL2, width + 0.3, 0, width + 0.5, 10))
    found = wide(gds, "M2.e")
    assert (found is not None) == counted


@pytest.mark.parametrize("length, counted", [(1.0, False), (1.1, True)])
def test_run_must_exceed(tmp_path, length, counted):
    gds = draw(tmp_path / "a.gds", (METAL2, 0, 0, 2, 20), (METAL2, 2.3, 5, 2.5, 5 + length))
    assert (wide(gds, "M2.e")[0] is not None) == counted


@pytest.mark.parametrize("order", [1, -1])
def test_least_space_in_both_orders(tmp_path, order):
    neighbours = [(METAL1, 2.5, 0, 2.7, 10), (METAL1, -0.3, 0, -0.5, 10)][::order]
    gds = draw(tmp_path / "a.gds", (METAL1, 0, 0, 2, 20), *neighbours)
    assert wide(gds, "M1.e")[0] == pytest.approx(0.3, abs=0.001)


def test_plate_beyond_ten_um(tmp_path):
    gds = draw(tmp_path / "a.gds", (METAL3, 0, 0, 12, 12), (METAL3, 12.8, 0, 13.2, 12))
    assert wide(gds, "M3.f")[0] == pytest.approx(0.8, abs=0.001)
    assert wide(gds, "M3.e")[0] == pytest.approx(0.8, abs=0.001)


def test_topmetal2_outside_inductor(tmp_path):
    boxes = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 12, 0, 14, 60)]
    assert wide(draw(tmp_path / "a.gds", *boxes), "TM2.bR")[0] == pytest.approx(6.0, abs=0.001)
    assert wide(draw(tmp_path / "b.gds", *boxes, (INDUCTOR, -1, -1, 15, 61)), "TM2.bR") is None


# COMMAND
def test_command_prints_margins(tmp_path):
    gds = draw(tmp_path / "a.gds", (ACTIV, 0, 0, 1, 1), *ptap(12, 0, 13, 1),
               (METAL2, 0, 0, 2, 20), (METAL2, 2.5, 0, 2.7, 10))
    result = run(gds)
    assert result.returncode == 0, result.stderr
    assert "LU.b: farthest nact_fet point 12.000 um" in result.stdout
    assert "margin 8.000 um to 20 um" in result.stdout
    assert "M2.e: Metal2" in result.stdout and "least space 0.500 um" in result.stdout
    assert "margin 0.260 um to 0.24 um" in result.stdout
    assert "M1.e: no Metal1 shape wider than 0.3 um" in result.stdout


def test_command_without_nact_fet_prints_no_margin(tmp_path):
    result = run(draw(tmp_path / "a.gds", *ptap(0, 0, 1, 1)))
    assert result.returncode == 0, result.stderr
    line = next(text for text in result.stdout.splitlines() if text.startswith("LU.b"))
    assert line == "LU.b: no nact_fet region"


# The kit's deck flags a wide line beside a narrow one and misses two wide lines, which this script must fail.
def wide_pair(layer, width, gap, length=20):
    return [(layer, 0, 0, width, length), (layer, width + gap, 0, 2 * width + gap, length)]


@pytest.mark.parametrize("layer, width, gap, rule, space, message", [
    (METAL1, 1, 0.21, "M1.e", "0.22", "M1.e: Metal1 space 0.210 um at (1.105, 10.000), under 0.22 um"),
    (METAL2, 1, 0.23, "M2.e", "0.24", "M2.e: Metal2 space 0.230 um at (1.115, 10.000), under 0.24 um"),
    (METAL1, 12, 0.59, "M1.f", "0.6", "M1.f: Metal1 space 0.590 um at (12.295, 10.000), under 0.6 um"),
])
def test_command_fails_on_wide_lines_too_close(tmp_path, layer, width, gap, rule, space, message):
    result = run(draw(tmp_path / "a.gds", *wide_pair(layer, width, gap)))
    assert result.returncode != 0
    assert result.stderr.splitlines() == [f"rules: {message}"]
    line = next(text for text in result.stdout.splitlines() if text.startswith(rule))
    assert line.endswith(f"margin -0.010 um to {space} um")


@pytest.mark.parametrize("layer, width, gap", [
    (METAL1, 1, 0.23),
    (METAL1, 1, 0.22),
    (METAL2, 1, 0.25),
    (METAL2, 1, 0.24),
    (METAL1, 12, 0.61),
    (METAL1, 0.3, 0.21),
    (METAL2, 0.39, 0.23),
])
def test_command_passes_wide_lines_far_enough(tmp_path, layer, width, gap):
    result = run(draw(tmp_path / "a.gds", *wide_pair(layer, width, gap)))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert "margin -" not in result.stdout


def test_command_names_every_rule_broken(tmp_path):
    gds = draw(tmp_path / "a.gds", *wide_pair(METAL1, 1, 0.2), *wide_pair(METAL2, 1, 0.2),
               (ACTIV, 0, 0, 1, 1), *ptap(21, 0, 22, 1))
    result = run(gds)
    assert result.returncode != 0
    broken = [text.split(":")[1].strip() for text in result.stderr.splitlines()]
    assert broken == ["LU.b", "M1.e", "M2.e"]


@pytest.mark.parametrize("x, fails", [(19, False), (20, False), (21, True)])
def test_command_latchup_limit(tmp_path, x, fails):
    result = run(draw(tmp_path / "a.gds", (ACTIV, 0, 0, 1, 1), *ptap(x, 0, x + 1, 1)))
    assert (result.returncode != 0) == fails
    if fails:
        assert result.stderr == "rules: LU.b: nact_fet point 21.000 um from a ptap at (0.000, 0.500), beyond 20 um\n"


def test_command_fails_without_a_tie(tmp_path):
    result = run(draw(tmp_path / "a.gds", (ACTIV, 0, 0, 1, 1)))
    assert result.returncode != 0
    assert result.stderr.startswith("rules: LU.b: nact_fet at (")
    assert "no ptap in PWell" in result.stderr


def garbled(path):
    data = draw(path, (METAL1, 0, 0, 1, 1)).read_bytes()
    path.write_bytes(data[: len(data) // 2])


def two_tops(path):
    layout = db.Layout()
    for name in ("lna_core", "spare"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))


def empty_top(path):
    layout = db.Layout()
    layout.create_cell("lna_core")
    layout.write(str(path))


@pytest.mark.parametrize("make, message", [
    (lambda path: None, "no such file"),
    (lambda path: path.write_bytes(b""), "not a GDS stream"),
    (lambda path: path.write_text("HEADER 600\nBGNLIB\n"), "not a GDS stream"),
    (garbled, "unreadable GDS"),
    (lambda path: db.Layout().write(str(path)), "no top cell"),
    (two_tops, "2 top cells"),
    (empty_top, "holds no shapes"),
])
def test_command_fails_on_bad_gds(tmp_path, make, message):
    gds = tmp_path / "lna_core.gds"
    make(gds)
    result = run(gds)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
