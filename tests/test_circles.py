import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, polar
from ovafront import circles, cli, noise, touchstone
from ovafront.errors import InputError

# made-up unconditionally stable transistor (K = 2.30, |Delta| = 0.318)
STABLE_S = np.array([[polar(0.5, -60), polar(0.05, 40)], [polar(3.0, 100), polar(0.4, -30)]])
# Pozar, Microwave Engineering, 4th edition, Section 12.2, transistor at 1.9 GHz
POZAR_S = np.array([[polar(0.869, -159), polar(0.031, -9)], [polar(4.250, 61), polar(0.507, -117)]])
PARAMS = noise.NoiseParameters.from_gamma(10 ** (1.2 / 10), polar(0.35, 40), 12.0)
ANGLES = np.linspace(0, 2 * np.pi, 13)


def on_circle(center, radius):
    return center + radius * np.exp(1j * ANGLES)


def input_reflection(s, gamma_l):
    return s[0, 0] + s[0, 1] * s[1, 0] * gamma_l / (1 - s[1, 1] * gamma_l)


@pytest.mark.parametrize("step_db", [0.25, 0.5, 1.0])
def test_noise_circle_holds_its_noise_figure(step_db):
    center, radius = circles.noise_circle(PARAMS, PARAMS.fmin_db + step_db)
    figures = 10 * np.log10(PARAMS.factor_at_gamma(on_circle(center, radius)))
    assert figures == pytest.approx(PARAMS.fmin_db + step_db, abs=1e-9)


def test_noise_circle_at_fmin_is_gamma_opt():
    center, radius = circles.noise_circle(PARAMS, PARAMS.fmin_db)
    assert center == pytest.approx(PARAMS.gamma_opt)
    assert radius == pytest.approx(0, abs=1e-12)
    with pytest.raises(InputError, match="below Fmin"):
        circles.noise_circle(PARAMS, PARAMS.fmin_db - 0.1)


@pytest.mark.parametrize("s, below_db", [(STABLE_S, 0.5), (STABLE_S, 2.0), (POZAR_S, -2.0), (POZAR_S, 1.0)])
def test_gain_circle_holds_its_gain(s, below_db):
    # below Gmax, or for the potentially unstable case below |S21|^2 + 3 dB
    reference = circles.max_available_gain(s) or 2 * abs(s[1, 0]) ** 2
    level_db = 10 * math.log10(reference) - below_db
    center, radius = circles.available_gain_circle(s, level_db)
    gains = 10 * np.log10(circles.available_gain(s, on_circle(center, radius)))
    assert gains == pytest.approx(level_db, abs=1e-9)


def test_simultaneous_match():
    gamma_s = circles.simultaneous_match_source(STABLE_S)
    gamma_l = np.conj(circles.output_reflection(STABLE_S, gamma_s))
    assert input_reflection(STABLE_S, gamma_l) == pytest.approx(np.conj(gamma_s))
    assert abs(gamma_s) < 1
    gmax = circles.max_available_gain(STABLE_S)
    assert circles.available_gain(STABLE_S, gamma_s) == pytest.approx(gmax)
    # no other source reflection gives more
    assert np.all(circles.available_gain(STABLE_S, gamma_s + 0.05 * np.exp(1j * ANGLES)) < gmax)
    center, radius = circles.available_gain_circle(STABLE_S, 10 * math.log10(gmax))
    assert center == pytest.approx(gamma_s, abs=1e-6)
    assert radius == pytest.approx(0, abs=1e-6)


def test_no_simultaneous_match_when_potentially_unstable():
    assert circles.simultaneous_match_source(POZAR_S) is None
    assert circles.max_available_gain(POZAR_S) is None


@pytest.mark.parametrize("s", [STABLE_S, POZAR_S])
def test_source_stability_circle(s):
    center, radius = circles.source_stability_circle(s)
    assert np.abs(circles.output_reflection(s, on_circle(center, radius))) == pytest.approx(1, abs=1e-9)


def test_unreachable_gain_has_no_circle():
    gmax_db = 10 * math.log10(circles.max_available_gain(STABLE_S))
    assert circles.available_gain_circle(STABLE_S, gmax_db + 1) is None


def test_s_at_interpolates_between_points(pad_s2p):
    network = touchstone.read(pad_s2p)
    assert circles.s_at(network, 5e9) == pytest.approx(network.s[4])
    assert circles.s_at(network, 5.2e9) == pytest.approx(0.8 * network.s[4] + 0.2 * network.s[5])
    for freq in (0.5e9, 12e9):
        with pytest.raises(InputError, match="outside"):
            circles.s_at(network, freq)


@pytest.mark.parametrize("s", [STABLE_S, POZAR_S])
def test_draw_small_png(tmp_path, s):
    path = tmp_path / "circles.png"
    figures = circles.draw(path, PARAMS, s, 5.2e9)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 100_000
    assert ("gmax_db" in figures) == (s is STABLE_S)
    assert figures["k"] == pytest.approx(2.3036 if s is STABLE_S else 0.383, abs=1e-3)


def test_draw_into_missing_folder(tmp_path):
    with pytest.raises(InputError, match="does not exist"):
        circles.draw(tmp_path / "nokit" / "circles.png", PARAMS, STABLE_S, 5.2e9)


# COMMAND LINE

def test_noiseparams_and_circles_from_command_line(tmp_path, pad_s2p):
    json_path = tmp_path / "pad.json"
    png_path = tmp_path / "pad.png"
    result = subprocess.run(
        [sys.executable, "-m", "ovafront", "noiseparams", "--netlist", str(CASES / "pad_3db.cir"),
         "--freq", "5.2e9", "--workdir", str(tmp_path / "work"), "--json", str(json_path),
         "--s2p", str(pad_s2p), "--png", str(png_path)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    # the pad netlist has no .temp, so it sits at 27 C
    assert float(figures["nf50_db"]) == pytest.approx(10 * math.log10(1 + 300.15 / 290), abs=0.005)
    assert float(figures["k"]) == pytest.approx(1.25, abs=1e-3)
    assert json_path.is_file() and 0 < png_path.stat().st_size < 100_000

    status = cli.main(["circles", "--s2p", str(pad_s2p), "--params", str(json_path), "--freq", "5.2e9",
                       "--png", str(tmp_path / "again.png")])
    assert status == 0
    status = cli.main(["circles", "--s2p", str(pad_s2p), "--params", str(json_path), "--freq", "6e9",
                       "--png", str(tmp_path / "wrong.png")])
    assert status == 2
    assert not (tmp_path / "wrong.png").exists()


def test_circles_with_garbled_params(tmp_path, pad_s2p, capsys):
    params = tmp_path / "params.json"
    params.write_text('{"freq_hz": 5.2e9, "fmin_db": "x"')
    status = cli.main(["circles", "--s2p", str(pad_s2p), "--params", str(params), "--freq", "5.2e9",
                       "--png", str(tmp_path / "out.png")])
    output = capsys.readouterr()
    assert status == 2
    assert output.out == ""
    assert output.err.startswith("error: ")
