import numpy as np
import pytest

from bench_post import run_post, write_table


def write_complex(path, name, frequency, gain_db, phase=0.7):
    value = 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * phase)
    write_table(path, ["frequency", name, name], [frequency, value.real, value.imag])


def write_case(folder, inband_db, supply_db, inband_frequency=None, supply_frequency=None):
    if inband_frequency is None:
        inband_frequency = np.linspace(5.1e9, 5.3e9, len(inband_db))
    if supply_frequency is None:
        supply_frequency = np.logspace(7, 9, len(supply_db))
    write_complex(folder / "inband.txt", "s21", inband_frequency, inband_db)
    write_complex(folder / "supply.txt", "supply_gain", supply_frequency, supply_db, phase=-2.0)


def test_known_answer(tmp_path):
    supply_db = np.full(201, -40.0)
    supply_db[120] = -25.0
    write_case(tmp_path, np.full(21, 18.0), supply_db)
    result = run_post("post_psrr.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["psrr_min_db"] == pytest.approx(43.0, abs=1e-6)
    assert result.figures["s21_inband_min_db"] == pytest.approx(18.0, abs=1e-6)
    assert result.figures["supply_gain_max_db"] == pytest.approx(-25.0, abs=1e-6)
    assert result.figures["supply_gain_peak_mhz"] == pytest.approx(10 ** (7 + 1.2) / 1e6, rel=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_in_both_orders(tmp_path, rising):
    inband_frequency = np.linspace(5.0e9, 5.4e9, 41)
    inband_db = np.linspace(15.0, 19.0, 41) if rising else np.linspace(19.0, 15.0, 41)
    # out of band points must not count
    inband_db[inband_frequency < 5.09e9] = 5.0
    inband_db[inband_frequency > 5.31e9] = 5.0
    supply_frequency = np.logspace(6, 10, 81)
    supply_db = np.linspace(-40.0, -20.0, 81) if rising else np.linspace(-20.0, -40.0, 81)
    supply_db[supply_frequency < 9.9e6] = 0.0
    supply_db[supply_frequency > 1.01e9] = 0.0
    write_case(tmp_path, inband_db, supply_db, inband_frequency, supply_frequency)

    result = run_post("post_psrr.py", tmp_path)
    assert result.returncode == 0, result.stderr
    s21_min = 16.0  # at 5.1 GHz rising, at 5.3 GHz falling
    supply_max = -25.0  # at 1 GHz rising, at 10 MHz falling
    assert result.figures["s21_inband_min_db"] == pytest.approx(s21_min, abs=1e-6)
    assert result.figures["supply_gain_max_db"] == pytest.approx(supply_max, abs=1e-6)
    assert result.figures["supply_gain_peak_mhz"] == pytest.approx(1000.0 if rising else 10.0, rel=1e-6)
    assert result.figures["psrr_min_db"] == pytest.approx(s21_min - supply_max, abs=1e-6)


def test_missing_supply_run_fails(tmp_path):
    write_case(tmp_path, np.full(21, 18.0), np.full(201, -30.0))
    (tmp_path / "supply.txt").unlink()
    result = run_post("post_psrr.py", tmp_path)
    assert result.returncode != 0
    assert not result.figures


def test_garbled_file_fails(tmp_path):
    write_case(tmp_path, np.full(21, 18.0), np.full(201, -30.0))
    lines = (tmp_path / "inband.txt").read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:2])
    (tmp_path / "inband.txt").write_text("\n".join(lines) + "\n")
    result = run_post("post_psrr.py", tmp_path)
    assert result.returncode != 0
    assert not result.figures


def test_zero_supply_gain_fails(tmp_path):
    write_case(tmp_path, np.full(21, 18.0), np.full(201, -30.0))
    frequency = np.logspace(7, 9, 201)
    write_table(tmp_path / "supply.txt", ["frequency", "supply_gain", "supply_gain"],
                [frequency, np.zeros(201), np.zeros(201)])
    result = run_post("post_psrr.py", tmp_path)
    assert result.returncode != 0
    assert not result.figures
