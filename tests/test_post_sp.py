import cmath
import math

import pytest

from bench_post import ROOT, run_post

POZAR = {  # Microwave Engineering, 4th ed., Section 12.2, transistor at 1.9 GHz: K 0.383, |Delta| 0.336
    "s11": (0.869, -159), "s12": (0.031, -9), "s21": (4.250, 61), "s22": (0.507, -117),
}


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def write_s2p(path, rows):
    lines = ["! written by tests/test_post_sp.py", "# Hz S RI R 50"]
    for freq, s11, s21, s12, s22 in rows:
        values = [freq] + [part for z in (s11, s21, s12, s22) for part in (z.real, z.imag)]
        lines.append(" ".join("%.9e" % value for value in values))
    path.write_text("\n".join(lines) + "\n")


def case_rows():
    pozar = [polar(*POZAR[name]) for name in ("s11", "s21", "s12", "s22")]
    unstable = list(pozar)
    unstable[2] = polar(0.2, -9)  # lower K and larger |Delta|, but beyond 15 GHz
    return [
        (0.1e9, 0.1, 0.5, 0.05, 0.1),
        (5.0e9, 0.9, 0.5, 0.05, 0.1),     # below the band: more reflection, less gain
        (5.1e9, 0.1, 0.9, 0.05, 0.25),
        (5.2e9, 0.3, 0.8, 0.05, 0.1),
        (5.3e9, 0.2, 0.95, 0.05, 0.05),
        (5.4e9, 0.1, 0.5, 0.05, 0.8),     # above the band
        (10e9, *pozar),
        (15e9, 0.1, 0.5, 0.05, 0.1),
        (16e9, *unstable),
    ]


def test_known_answer(tmp_path):
    write_s2p(tmp_path / "sp.s2p", case_rows())
    result = run_post("post_sp.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["s21_min_db"] == pytest.approx(20 * math.log10(0.8), abs=1e-4)
    assert result.figures["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-4)
    assert result.figures["s22_max_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-4)
    assert result.figures["k_min"] == pytest.approx(0.383, abs=1e-3)
    assert result.figures["delta_max"] == pytest.approx(0.336, abs=1e-3)


def test_missing_file_fails(tmp_path):
    result = run_post("post_sp.py", tmp_path)
    assert result.returncode != 0
    assert result.figures == {}


def test_garbled_file_fails(tmp_path):
    (tmp_path / "sp.s2p").write_text((ROOT / "tests" / "cases" / "garbled.s2p").read_text())
    result = run_post("post_sp.py", tmp_path)
    assert result.returncode != 0
    assert result.figures == {}
