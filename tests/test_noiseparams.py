import json
import math

import pytest

from conftest import CASES, PAD_LOSS
from ovafront import noise, noiseparams
from ovafront.errors import InputError

FREQ = 5.2e9
PAD = CASES / "pad_3db.cir"


def netlist(tmp_path, body, name="dut.cir"):
    path = tmp_path / name
    path.write_text(body)
    return path


def pad_at(tmp_path, temperature_line):
    return netlist(tmp_path, f"{temperature_line}\n.include {PAD}\n")


def noiseless_at(tmp_path, temperature_c):
    # the controlled source draws no input current and the load sits across an ideal source
    return netlist(tmp_path, f".temp {temperature_c}\ne1 nout 0 nin 0 10\nrload nout 0 50\n")


def pad_factor(temperature_c):
    return 1 + (PAD_LOSS - 1) * (temperature_c + 273.15) / noise.T0


# ATTENUATOR

def test_pad_at_t0_has_nf_equal_to_loss(tmp_path):
    run = noiseparams.measure(pad_at(tmp_path, ".temp 16.85"), FREQ, tmp_path / "work")
    loss_db = 10 * math.log10(PAD_LOSS)
    assert run.temperature_c == pytest.approx(16.85)
    assert run.nf50_db == pytest.approx(loss_db, abs=0.005)
    # a matched passive pad at T0 has Fmin = L at Gamma_opt = 0 and Rn = Z0 (L - 1/L) / 4
    assert run.params.fmin_db == pytest.approx(loss_db, abs=0.005)
    assert abs(run.params.gamma_opt) < 0.005
    assert run.params.rn == pytest.approx(50 * (PAD_LOSS - 1 / PAD_LOSS) / 4, rel=0.01)
    assert run.params.residual_rms < 1e-4
    assert len(run.points) == len(noiseparams.default_source_impedances())


@pytest.mark.parametrize("temperature_c", [-40, 27, 85])
def test_pad_follows_its_temperature(tmp_path, temperature_c):
    point = noiseparams.run_point(pad_at(tmp_path, f".temp {temperature_c}"), 50, FREQ, tmp_path)
    assert point.temperature_c == pytest.approx(temperature_c)
    assert point.nf_db == pytest.approx(10 * math.log10(pad_factor(temperature_c)), abs=0.005)


@pytest.mark.parametrize("temperature_line, temperature_c", [("", 27), (".options temp=85", 85)])
def test_circuit_temperature_without_dot_temp(tmp_path, temperature_line, temperature_c):
    point = noiseparams.run_point(pad_at(tmp_path, temperature_line), 50, FREQ, tmp_path)
    assert point.temperature_c == pytest.approx(temperature_c)
    assert point.nf_db == pytest.approx(10 * math.log10(pad_factor(temperature_c)), abs=0.005)


# NOISELESS TWO-PORT

@pytest.mark.parametrize("temperature_c", [-40, 27, 85])
@pytest.mark.parametrize("impedance", [50, 30 + 20j, 80 - 35j])
def test_source_resistor_alone_reads_t0(tmp_path, temperature_c, impedance):
    point = noiseparams.run_point(noiseless_at(tmp_path, temperature_c), impedance, FREQ, tmp_path)
    expected = math.sqrt(4 * noise.BOLTZMANN * noise.T0 * impedance.real)
    assert point.density == pytest.approx(expected, rel=1e-4)
    assert point.nf_db == pytest.approx(0, abs=1e-3)


def test_noiseless_two_port_has_no_fit(tmp_path):
    with pytest.raises(InputError, match="Rn"):
        noiseparams.measure(noiseless_at(tmp_path, 27), FREQ, tmp_path / "work")


# DECKS

def test_source_elements():
    omega = 2 * math.pi * FREQ
    assert noiseparams.source_elements(50 + 0j, FREQ) == ["rsrc src nin 50"]
    resistor, inductor = noiseparams.source_elements(25 + 10j, FREQ)
    assert resistor == "rsrc src srcx 25"
    assert float(inductor.split()[-1]) == pytest.approx(10 / omega)
    resistor, capacitor = noiseparams.source_elements(25 - 10j, FREQ)
    assert capacitor.startswith("csrc srcx nin")
    assert float(capacitor.split()[-1]) == pytest.approx(1 / (omega * 10))


def test_default_set_spread():
    impedances = noiseparams.default_source_impedances()
    gammas = [abs(noise.gamma_from_impedance(z)) for z in impedances]
    assert 10 <= len(impedances) <= 16
    assert impedances[0] == 50
    assert max(gammas) == pytest.approx(0.6)
    assert all(z.real > 0 for z in impedances)


def test_json_keeps_every_point(tmp_path):
    impedances = [25 + 25j, 100 - 40j, 30 - 20j, 70 + 30j]
    run = noiseparams.measure(PAD, FREQ, tmp_path / "work", source_impedances=impedances, include_default=False)
    path = tmp_path / "pad.json"
    noiseparams.write_json(run, path)
    data = json.loads(path.read_text())
    for key in ("fmin_db", "gamma_opt_mag", "gamma_opt_deg", "zopt_real_ohm", "zopt_imag_ohm",
                "rn_ohm", "nf50_db", "nf50_minus_fmin_db", "fit_residual"):
        assert math.isfinite(data[key])
    assert [complex(p["zs_real_ohm"], p["zs_imag_ohm"]) for p in data["points"]] == [50] + impedances
    freq, params = noiseparams.read_json(path)
    assert freq == FREQ
    assert params.rn == pytest.approx(run.params.rn)
    assert params.gamma_opt == pytest.approx(run.params.gamma_opt, abs=1e-9)


# FAILURES

@pytest.mark.parametrize("body, message", [
    ("", "empty"),
    ("r1 nin nout 50\n.control\nop\n.endc\n", ".control"),
    ("rsrc nin nout 50\n", "rsrc"),
    ("r1 nin srcx 50\nr2 srcx nout 50\n", "node name srcx"),
])
def test_bad_netlist(tmp_path, body, message):
    with pytest.raises(InputError, match=message):
        noiseparams.run_point(netlist(tmp_path, body), 50, FREQ, tmp_path)


def test_two_port_not_connected_to_nin(tmp_path):
    body = "e1 nout 0 nx 0 10\nrx nx 0 50\nrload nout 0 50 noisy=0\n"
    with pytest.raises(InputError, match="connected to nin"):
        noiseparams.run_point(netlist(tmp_path, body), 50, FREQ, tmp_path)


def test_no_node_nout(tmp_path):
    with pytest.raises(InputError, match="ngspice"):
        noiseparams.run_point(netlist(tmp_path, "r1 nin 0 50\n"), 50, FREQ, tmp_path)


def test_missing_netlist(tmp_path):
    with pytest.raises(InputError, match="no such netlist"):
        noiseparams.run_point(tmp_path / "absent.cir", 50, FREQ, tmp_path)


def test_ngspice_error_fails(tmp_path):
    body = "q1 nout nin 0 nomodel\nrload nout 0 50 noisy=0\n"
    with pytest.raises(InputError, match="ngspice"):
        noiseparams.run_point(netlist(tmp_path, body), 50, FREQ, tmp_path)


def test_missing_include_fails(tmp_path):
    body = f".include {tmp_path / 'nokit' / 'models.lib'}\nr1 nin nout 50\n"
    with pytest.raises(InputError, match="status 1"):
        noiseparams.run_point(netlist(tmp_path, body), 50, FREQ, tmp_path)


def test_missing_simulator(tmp_path):
    with pytest.raises(InputError, match="not found"):
        noiseparams.run_point(PAD, 50, FREQ, tmp_path, ngspice="nokit")


@pytest.mark.parametrize("freq", [0, -5.2e9, float("nan")])
def test_bad_frequency(tmp_path, freq):
    with pytest.raises(InputError, match="freq"):
        noiseparams.run_point(PAD, 50, freq, tmp_path)


def test_bad_source_impedance(tmp_path):
    with pytest.raises(InputError, match="positive finite real part"):
        noiseparams.measure(PAD, FREQ, tmp_path, source_impedances=[-10 + 5j])


def test_error_text_with_exit_status_0_fails(tmp_path):
    # wrs2p without an Rbase vector prints an error and ngspice still exits with 0
    deck = tmp_path / "sp.cir"
    deck.write_text("""s-parameters without Rbase
vp1 a 0 dc 0 ac 1 portnum 1 z0 50
vp2 b 0 dc 0 ac 0 portnum 2 z0 50
r1 a b 10
.control
set num_threads=1
sp lin 2 1e9 2e9 0
wrs2p sp.s2p
.endc
.end
""")
    with pytest.raises(InputError, match="reported an error .*Rbase"):
        noiseparams.run_ngspice(deck)
