import importlib.util
import json
import shutil
import sys

import pytest

from conftest import CASES, ROOT
from ovafront import touchstone

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("touchstone_files", ROOT / "benches" / "touchstone.py")
touchstone_files = importlib.util.module_from_spec(spec)
spec.loader.exec_module(touchstone_files)

LIMITS = CASES / "coil_tolerance" / "limits.toml"
EXTRACTED = "* The cells of bench\n* lna_core, extracted by Magic\n"
FITS = {5.1e9: (1.5, 43.0, -3.5, 7.8), 5.2e9: (1.6, 44.0, -2.0, 8.0), 5.3e9: (1.7, 45.0, 1.0, 8.2)}


def write_runs(runs, pad_s2p, corner="tt", fits=FITS, cells=EXTRACTED):
    folder = runs / f"{corner}.sp" / "spec" / "sp" / corner
    folder.mkdir(parents=True)
    shutil.copy(pad_s2p, folder / "sp.s2p")
    (folder / "cells.spice").write_text(cells)
    folder = runs / f"{corner}.noiseparams_band" / "spec" / "noiseparams_band" / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    for freq, (fmin_db, real, imag, rn) in fits.items():
        (folder / f"{freq:g}").mkdir()
        data = {"freq_hz": freq, "z0_ohm": 50.0, "fmin_db": fmin_db, "zopt_real_ohm": real, "zopt_imag_ohm": imag, "rn_ohm": rn}
        (folder / f"{freq:g}" / "noiseparams.json").write_text(json.dumps(data))


def write(tmp_path, *corners):
    output = tmp_path / "out"
    output.mkdir(exist_ok=True)
    try:
        touchstone_files.main(["--limits", str(LIMITS), str(tmp_path / "runs"), str(output), *corners])
    except SystemExit as error:
        return error.code, output
    return 0, output


def test_file_of_each_corner(tmp_path, pad_s2p):
    write_runs(tmp_path / "runs", pad_s2p, "tt")
    write_runs(tmp_path / "runs", pad_s2p, "slow_hot")
    status, output = write(tmp_path, "tt", "slow_hot")
    assert status == 0
    network = touchstone.read(output / "lna_slow_hot.s2p")
    assert network.f.size == 11 and list(network.f_noise.f) == [5.1e9, 5.2e9, 5.3e9]
    text = (output / "lna_tt.s2p").read_text()
    assert text.startswith("! ovafront-lna at tt (process tt, vdd 1.5 V, 27 C)\n")
    assert "(process ss, vdd 1.35 V, 85 C)" in (output / "lna_slow_hot.s2p").read_text()
    assert "noise parameters, 5.1 to 5.3 GHz only" in text


def test_read_back_at_the_middle_fit(tmp_path, pad_s2p, capsys):
    write_runs(tmp_path / "runs", pad_s2p, fits={5e9: (1.5, 50.0, 0.0, 10.0), 6e9: (2.0, 50.0, 0.0, 10.0), 7e9: (2.5, 25.0, 0.0, 10.0)})
    assert write(tmp_path, "tt")[0] == 0
    # At 6 GHz the source is Zopt itself, so the NF from 50 ohm is Fmin
    assert "NF from 50 ohm 2.000 dB and Fmin 2.000 dB at 6 GHz" in capsys.readouterr().out


def test_noise_rows_follow_the_fits(tmp_path, pad_s2p):
    write_runs(tmp_path / "runs", pad_s2p)
    write(tmp_path, "tt")
    rows = [line.split() for line in (tmp_path / "out" / "lna_tt.s2p").read_text().splitlines()[-3:]]
    # Zopt 43 - j3.5 ohm: Gamma_opt (-7 - j3.5) / (93 - j3.5), 0.08409 at -151.28 degrees; Rn 7.8 ohm is 0.156 of 50 ohm
    assert [float(value) for value in rows[0]] == pytest.approx([5.1e9, 1.5, 0.08409, -151.28, 0.156], rel=1e-4)
    # Zopt 45 + j1 ohm: (-5 + j1) / (95 + j1), at 168.09 degrees
    assert float(rows[2][3]) == pytest.approx(168.09, abs=0.01)


def test_schematic_run_fails(tmp_path, pad_s2p):
    write_runs(tmp_path / "runs", pad_s2p, cells="* The cells of bench\n* lna_core\n")
    status, output = write(tmp_path, "tt")
    assert "simulated the schematic" in status
    assert not (output / "lna_tt.s2p").exists()


def test_too_few_fits_fail(tmp_path, pad_s2p):
    write_runs(tmp_path / "runs", pad_s2p, fits={5.1e9: FITS[5.1e9], 5.2e9: FITS[5.2e9]})
    assert "2 noise-parameter fits" in write(tmp_path, "tt")[0]


def test_fit_in_the_wrong_folder_fails(tmp_path, pad_s2p):
    write_runs(tmp_path / "runs", pad_s2p)
    folder = tmp_path / "runs" / "tt.noiseparams_band" / "spec" / "noiseparams_band" / "tt"
    (folder / "5.3e+09").rename(folder / "5.4e+09")
    assert "in the folder of 5.4e+09 Hz" in write(tmp_path, "tt")[0]


def test_garbled_fit_fails(tmp_path, pad_s2p):
    write_runs(tmp_path / "runs", pad_s2p)
    path = tmp_path / "runs" / "tt.noiseparams_band" / "spec" / "noiseparams_band" / "tt" / "5.2e+09" / "noiseparams.json"
    path.write_text(path.read_text().replace('"rn_ohm": 8.0', '"rn_ohm": "eight"'))
    assert "rn_ohm missing or not a finite number" in write(tmp_path, "tt")[0]


def test_missing_run_and_corner_fail(tmp_path, pad_s2p):
    write_runs(tmp_path / "runs", pad_s2p)
    assert "no cells file" in write(tmp_path, "slow_hot")[0]
    assert "0 corners named fast_cold, not one" in write(tmp_path, "fast_cold")[0]
