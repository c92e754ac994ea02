import importlib.util
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from ovafront import noiseparams
from ovafront.errors import InputError

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

VT = 0.0259


# Q1'S INTRINSIC CURRENT

def exponential_sweep():
    v = np.sort(np.concatenate([np.linspace(0.70, 0.84, 141), [0.7713, 0.7781, 0.7836]]))
    return v, 1e-3 * np.exp((v - 0.78) / VT)


def test_cubic_of_an_exponential():
    v, current = exponential_sweep()
    gm, g2, g3 = model.cubic_at(v, current, 1e-3, 0.010)
    assert gm == pytest.approx(1e-3 / VT, rel=2e-3)
    # A cubic over +-10 mV takes up part of the fourth-order term, about 1% in g2
    assert g2 == pytest.approx(1e-3 / (2 * VT ** 2), rel=2e-2)
    assert g3 == pytest.approx(1e-3 / (6 * VT ** 3), rel=5e-2)


def test_cubic_in_either_sweep_direction():
    v, current = exponential_sweep()
    assert model.cubic_at(v[::-1], current[::-1], 2e-3, 0.010) == pytest.approx(model.cubic_at(v, current, 2e-3, 0.010))


def test_cubic_refuses_a_current_outside_the_sweep():
    v, current = exponential_sweep()
    with pytest.raises(InputError, match="misses"):
        model.cubic_at(v, current, 1.0, 0.010)


def test_cubic_refuses_too_few_points():
    v, current = exponential_sweep()
    with pytest.raises(InputError, match="need 8"):
        model.cubic_at(v[::20], current[::20], 1e-3, 0.002)


# Q1'S INPUT

def test_fit_q1_recovers_cpi_and_lag():
    known = dict(rb=2.6, re=0.71, gm=0.177, beta=800.0, cmu=76e-15)
    y11, y21 = model.q1_two_port(165e-15, 0.47e-12, **known)
    cpi, tau1 = model.fit_q1(y11, y21, cpi_start=100e-15, **known)
    assert cpi == pytest.approx(165e-15, rel=1e-4)
    assert tau1 == pytest.approx(0.47e-12, rel=1e-3)


def test_degeneration_lowers_the_transconductance():
    y11, y21 = model.q1_two_port(165e-15, 0.0, rb=2.6, re=0.71, gm=0.177, beta=800.0, cmu=0.0)
    assert abs(y21) == pytest.approx(0.177 / (1 + 0.177 * 0.71), rel=0.02)


# SHOWMOD TABLES

SHOWMOD = """
 VBIC models (Vertical Bipolar Inter-Company Model)
      model   xqr:npn13g2_nx_vbic   xq2:npn13g2_nx_vbic

         re                 28.52                 2.852
        rbx               25.8637               2.90195

 VBIC models (Vertical Bipolar Inter-Company Model)
      model   xq1:npn13g2_nx_vbic

         re                 2.853
        rbx               2.90196
"""


def test_showmod_tables_by_device():
    columns = model.model_columns(SHOWMOD, ("re", "rbx"))
    assert columns["xqr"] == {"re": 28.52, "rbx": 25.8637}
    assert columns["xq1"] == {"re": 2.853, "rbx": 2.90196}


def test_showmod_without_a_row_fails():
    with pytest.raises(InputError, match="lacks"):
        model.model_columns(SHOWMOD.replace("rbx               2.90196", ""), ("re", "rbx"))


def test_showmod_without_vbic_fails():
    with pytest.raises(InputError, match="no VBIC"):
        model.model_columns("Resistor models\n", ("re",))


# WIRING

NETLIST = """* extracted
.subckt lna_core rfin emit coll vtank rfout vdd iref gnd
X0 vtank gnd cap_cmim l=72u w=72u
Cw0 base emit 9f
Cw1 emit base 1f
Cw2 base gnd 40f
Cw3 coll xcascode_mid 6f
Cw4 xmirror_eref gnd 8f
Cw5 rfin vtank 2f
.ends lna_core
"""


def test_wiring_lumps_onto_the_model_nets():
    totals = model.wiring(NETLIST, model.inner_nets(NETLIST))
    assert totals["cwbe"] == pytest.approx(10e-15)
    assert totals["cwbase"] == pytest.approx(40e-15)
    assert totals["cwcoll"] == pytest.approx(6e-15) and totals["cwmid"] == pytest.approx(6e-15)
    assert totals["cwrfin"] == pytest.approx(2e-15) and totals["cwvtank"] == pytest.approx(2e-15)
    assert sum(totals.values()) == pytest.approx(66e-15)


def test_wiring_with_a_garbled_value_fails():
    with pytest.raises(InputError, match="not a number"):
        model.wiring(NETLIST.replace("40f", "4O"), model.inner_nets(NETLIST))


def test_wiring_without_the_core_fails():
    with pytest.raises(InputError, match="no .subckt lna_core"):
        model.wiring("* nothing\n", model.inner_nets(""))


def test_inner_nets_of_either_netlist():
    assert model.inner_nets(NETLIST)["mid"] == "xcascode_mid"
    assert model.inner_nets(".subckt cascode rfin base emit cbase coll gnd\n")["mid"] == "xcascode.mid"


# NGSPICE RUNS

def test_run_reads_printed_figures(tmp_path):
    values = model.run(tmp_path, "echo", "* echo\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = i(v1)\n"
                       'echo "current = $&x"\n.endc\n.end\n')
    assert values["current"] == pytest.approx(-1e-3)


def test_run_fails_on_a_redefined_subcircuit(tmp_path):
    deck = ("* redefinition\n.subckt cell a b\nr1 a b 1k\n.ends cell\n.subckt cell a b\nr1 a b 2k\n.ends cell\n"
            "v1 a 0 1\nx1 a 0 cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(InputError, match="redefinition"):
        model.run(tmp_path, "redefinition", deck)


# THE MODEL'S INPUT NOISE

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    path = tmp_path_factory.mktemp("osdi") / "lna_core.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "lna_core.va"), "-o", str(path)], check=True, capture_output=True)
    return path


def test_model_noise_gives_back_its_noise_parameters(tmp_path, osdi, monkeypatch):
    # The noise tool refuses a .control block in the netlist, so ngspice loads the model
    # from the init file of SPICE_USERINIT_DIR instead
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    parameters = CASES / "model" / "model_params_tt.spice"
    netlist = tmp_path / "model_two_port.cir"
    loss = 2 * math.pi * 5.2e9 / 8
    netlist.write_text(f"""* lna_core_va at its own input
.include {parameters}
.include {ROOT / 'model' / 'lna_core_va.spice'}
vdd vdd 0 dc 1.5
iref vdd irefn dc 250u
xdut nin emit coll vtank nout vdd irefn 0 lna_core_va
rdc nin 0 1e9 noisy=0
lle emit lex 0.25n
rle lex 0 {loss * 0.25e-9:.6g} noisy=0
lld vtank ldx 2n
rld ldx coll {loss * 2e-9:.6g} noisy=0
rload nout 0 50 noisy=0
""")
    result = noiseparams.measure(netlist, 5.2e9, tmp_path / "points")
    values = dict(line.split()[1].split("=") for line in parameters.read_text().splitlines()[1:])
    rn, gu, gcor, ccor = (float(values[f"va_{name}"]) for name in ("rn", "gu", "gcor", "ccor"))
    bcor = ccor * 2 * math.pi * 5.2e9
    gopt = math.sqrt(gu / rn + gcor ** 2)
    assert result.params.rn == pytest.approx(rn, rel=0.01)
    assert result.params.fmin == pytest.approx(1 + 2 * rn * (gopt + gcor), rel=0.005)
    assert result.params.yopt.real == pytest.approx(gopt, rel=0.01)
    assert result.params.yopt.imag == pytest.approx(-bcor, rel=0.03)
