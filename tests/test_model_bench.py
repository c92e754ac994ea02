import importlib.util
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from ovafront import netlist as schematic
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


# Q1'S EXPONENTIAL TAIL

def test_tail_knee_of_a_known_cubic():
    # 5 mA + 0.1 S v + 2 A/V2 v^2 + 10 A/V3 v^3 at -20 mV
    assert model.tail_knee(5e-3, 0.1, 2.0, 10.0, -0.02) == pytest.approx((3.72e-3, 0.032))


def test_tail_knee_of_an_exponential_follows_it():
    # The cubic is the exponential's series, 6.5 % under it a junction voltage of 24 mV down
    ic0 = 5e-3
    current, slope = model.tail_knee(ic0, ic0 / VT, ic0 / (2 * VT ** 2), ic0 / (6 * VT ** 3), -0.024)
    assert current == pytest.approx(ic0 * math.exp(-0.024 / VT), rel=0.08)
    assert 1 / VT < slope / current < 1.5 / VT


def test_tail_knee_refuses_a_cubic_below_zero():
    with pytest.raises(InputError, match="cubic gives"):
        model.tail_knee(5e-3, 0.18, 3.0, 33.0, -0.06)


# MODE DECODING

def falling_output(threshold, width, supply=1.5):
    v = np.linspace(0, 1.2, 2401)
    return v, supply / (1 + np.exp((v - threshold) / width))


def test_switching_point_of_a_logistic():
    v, output = falling_output(0.55, 0.004)
    threshold, span = model.switching_point(v, output, 1.5)
    assert threshold == pytest.approx(0.55, abs=1e-4)
    assert span == pytest.approx(2 * math.log(9) * 0.004, rel=0.01)


def test_switching_point_in_either_sweep_direction():
    v, output = falling_output(0.5, 0.01)
    assert model.switching_point(v[::-1], output[::-1], 1.5) == pytest.approx(model.switching_point(v, output, 1.5))


def test_switching_point_refuses_a_rising_output():
    v, output = falling_output(0.55, 0.004)
    with pytest.raises(InputError, match="does not fall once"):
        model.switching_point(v, 1.5 - output, 1.5)


def test_switching_point_refuses_an_output_that_never_switches():
    v, output = falling_output(2.0, 0.004)
    with pytest.raises(InputError, match="does not fall once"):
        model.switching_point(v, output, 1.5)


# MODES OF THE CORE

def test_q2_groups_of_the_schematic():
    groups = model.q2_groups(schematic.read_devices(ROOT / "circuits"))
    assert groups == {"on": 1, "switched": 3, "dump": 3}


def test_q2_groups_refuse_a_cascode_without_a_switched_unit():
    devices = schematic.read_devices(ROOT / "circuits")
    for path in [path for path in devices if path.startswith("xcascode.xq2")]:
        kind, nets, sizes = devices[path]
        devices[path] = (kind, [nets[0], "cbase"] + nets[2:], sizes)
    with pytest.raises(InputError, match="base on cbase"):
        model.q2_groups(devices)


# EMITTER BALLASTS

def ballast_values(devices, ohm=20.0):
    return {path: ohm for path, (kind, _, _) in devices.items() if kind in model.RESISTORS}


@pytest.fixture
def devices():
    return schematic.read_devices(ROOT / "circuits")


def test_units_on_in_either_gain(devices):
    on = model.units_on(devices)
    assert on["high"] == ["xcascode.xq2a", "xcascode.xq2b", "xcascode.xq2c", "xcascode.xq2d"]
    assert on["low"] == ["xcascode.xq2a", "xcascode.xq3a", "xcascode.xq3b", "xcascode.xq3c"]


def test_four_20_ohm_ballasts_give_5_ohm(devices):
    on = model.units_on(devices)
    values = ballast_values(devices)
    assert model.emitter_ballast(devices, values, "xcascode.xq3b") == 20.0
    assert model.ballast(devices, values, on["high"]) == pytest.approx(5.0, rel=1e-12)
    assert model.ballast(devices, values, on["low"]) == pytest.approx(5.0, rel=1e-12)


def test_unequal_ballasts_add_as_conductances(devices):
    values = dict(ballast_values(devices), **{"xcascode.xre2a": 10.0})
    assert model.ballast(devices, values, model.units_on(devices)["high"]) == pytest.approx(4.0, rel=1e-12)
    assert model.ballast(devices, values, ["xcascode.xq2a", "xcascode.xq2b"]) == pytest.approx(20 / 3, rel=1e-12)


def test_a_unit_on_mid_has_no_ballast(devices):
    kind, nets, sizes = devices["xcascode.xq2b"]
    devices["xcascode.xq2b"] = (kind, nets[:2] + [model.MID] + nets[3:], sizes)
    del devices["xcascode.xre2b"]
    values = ballast_values(devices)
    assert model.emitter_ballast(devices, values, "xcascode.xq2b") == 0.0
    assert model.ballast(devices, values, model.units_on(devices)["high"]) == 0.0


def test_an_emitter_that_meets_a_second_device_fails(devices):
    devices["xcascode.xcextra"] = ("cap_cmim", ["xcascode.e2c", "gnd"], {"w": 10.0, "l": 10.0})
    with pytest.raises(InputError, match="xcascode.xcextra"):
        model.ballast(devices, ballast_values(devices), model.units_on(devices)["high"])


def test_an_emitter_with_two_ballasts_fails(devices):
    devices["xcascode.xre2e"] = devices["xcascode.xre2c"]
    with pytest.raises(InputError, match="xcascode.xre2c.*xcascode.xre2e"):
        model.emitter_ballast(devices, ballast_values(devices), "xcascode.xq2c")


def test_an_emitter_that_reaches_nothing_fails(devices):
    del devices["xcascode.xre3a"]
    with pytest.raises(InputError, match="meets nothing"):
        model.emitter_ballast(devices, ballast_values(devices), "xcascode.xq3a")


def test_an_empty_group_fails(devices):
    with pytest.raises(InputError, match="no units"):
        model.ballast(devices, ballast_values(devices), [])


def test_emitters_of_either_group(devices):
    on = model.units_on(devices)
    assert model.emitters(devices, on["high"]) == 40
    assert model.emitters(devices, on["low"]) == 37


def test_emitters_refuse_an_empty_group_or_a_resistor(devices):
    with pytest.raises(InputError, match="no units"):
        model.emitters(devices, [])
    with pytest.raises(InputError, match="not an npn13G2"):
        model.emitters(devices, ["xcascode.xq2a", "xcascode.xre2a"])


STANDBY_OP = {"i_iref_standby": 250e-6, "v_iref_standby": 0.08, "i_vdd_standby": 0.4e-6, "v_mid_standby": 0.92,
              "i_vdd": 5.2e-3}


def test_standby_pulls():
    pulls = model.standby(STANDBY_OP)
    assert pulls["roff"] == pytest.approx(320.0)
    assert pulls["rhold"] == pytest.approx(2.3e6)


def test_standby_refuses_a_core_that_stays_on():
    with pytest.raises(InputError, match="in standby"):
        model.standby(dict(STANDBY_OP, i_vdd_standby=5.2e-3))


def test_standby_refuses_a_reversed_current():
    with pytest.raises(InputError, match="i_iref_standby"):
        model.standby(dict(STANDBY_OP, i_iref_standby=-250e-6))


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


def test_run_fails_on_a_transient_operating_point(tmp_path):
    deck = '* fallback\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho "Transient op started"\n.endc\n.end\n'
    with pytest.raises(InputError, match="failed to converge"):
        model.run(tmp_path, "fallback", deck)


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
ven en 0 dc 1.2
xdut nin emit coll vtank nout vdd irefn 0 en gain lna_core_va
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


# THE MODEL'S MODES

def case_parameters():
    lines = (CASES / "model" / "model_params_tt.spice").read_text().splitlines()[1:]
    return {key[3:]: float(value) for key, value in (line.split()[1].split("=") for line in lines)}


def model_deck(osdi, pins, control):
    return f"""* lna_va with its pins set
.control
pre_osdi {osdi}
.endc
.include {CASES / 'model' / 'model_params_tt.spice'}
.include {ROOT / 'model' / 'lna_core_va.spice'}
.include {ROOT / 'circuits' / 'coil_q8.spice'}
.include {ROOT / 'circuits' / 'coils.spice'}
.include {ROOT / 'model' / 'lna_va.spice'}
* ESD cell and route as a wire
.subckt lna_pad pad rfcore vdd gnd
vwire pad rfcore dc 0
.ends lna_pad
vsupply vdd 0 dc 1.5
vref refsupply 0 dc 1.5
iref refsupply irefn dc 250u
{pins}
xdut rfin rfout vdd irefn 0 en gain lna_va
.control
{control}
.endc
.end
"""


OP = """op
let ic = @n.xdut.xcore.n1[ic]
let share = @n.xdut.xcore.n1[share]
let supply = -i(vsupply)
echo "ic = $&ic"
echo "share = $&share"
echo "supply = $&supply"
"""
LOADS = "rsrc rfin 0 50\nrload rfout 0 50\n"


def model_op(tmp_path, osdi, name, pins):
    return model.run(tmp_path, name, model_deck(osdi, LOADS + pins, OP))


def test_model_floating_en_is_standby(tmp_path, osdi):
    values = model_op(tmp_path, osdi, "floating", "")
    assert abs(values["ic"]) < 1e-9
    assert 0 < values["supply"] < 1e-6


def test_model_floating_gain_is_high_gain(tmp_path, osdi):
    values = model_op(tmp_path, osdi, "high", "ven enlogic 0 dc 1.2\nren enlogic en 1k\n")
    assert values["share"] == pytest.approx(1.0, abs=1e-9)
    # The fixture of the model bench adds 200 kohm beside the reference source
    assert values["ic"] == pytest.approx(case_parameters()["ic0"], rel=0.03)


def test_model_low_gain_share(tmp_path, osdi):
    values = model_op(tmp_path, osdi, "low", "ven en 0 dc 1.2\nvgain gain 0 dc 0\n")
    assert values["share"] == pytest.approx(case_parameters()["sharelg"], rel=1e-5)
    assert values["ic"] == pytest.approx(case_parameters()["ic0"], rel=0.03)


CASCODE_OP = """op
let ballast = v(n.xdut.xcore.n1#e2) - v(n.xdut.xcore.n1#mid)
let junction = v(n.xdut.xcore.n1#cb) - v(n.xdut.xcore.n1#e2)
let current = "n.xdut.xcore.n1#flow(e2,mid)"
echo "ballast = $&ballast"
echo "junction = $&junction"
echo "current = $&current"
"""


def test_model_q2_group_in_either_gain(tmp_path, osdi):
    p = case_parameters()
    high = model.run(tmp_path, "q2_high", model_deck(osdi, LOADS + "ven en 0 dc 1.2\nvgain gain 0 dc 1.2\n", CASCODE_OP))
    low = model.run(tmp_path, "q2_low", model_deck(osdi, LOADS + "ven en 0 dc 1.2\nvgain gain 0 dc 0\n", CASCODE_OP))
    assert high["current"] == pytest.approx(p["ie20"], rel=0.03)
    assert high["ballast"] == pytest.approx(p["re2"] * high["current"], rel=1e-5)
    assert low["ballast"] == pytest.approx(p["re2lg"] * low["current"], rel=1e-5)
    # The low-gain group has fewer emitters, so it needs more Vbe at the same current
    assert high["junction"] == pytest.approx(p["vbe20"] + p["nvt2"] * math.log(high["current"] / p["ie20"]), abs=1e-5)
    shift = p["nvt2"] * (math.log(low["current"] / high["current"]) - math.log(p["area2lg"]))
    assert low["junction"] - high["junction"] == pytest.approx(shift, abs=1e-5)
    assert shift > 2e-3


def test_model_gain_decoding_about_its_threshold(tmp_path, osdi):
    p = case_parameters()
    for offset, step in ((0.0, 0.5), (0.5, 0.9), (-0.5, 0.1)):
        gain = p["vthgain"] + offset * p["spangain"]
        values = model_op(tmp_path, osdi, "threshold", f"ven en 0 dc 1.2\nvgain gain 0 dc {gain:.9g}\n")
        assert values["share"] == pytest.approx(p["sharelg"] + step * (1 - p["sharelg"]), rel=1e-3)


def test_model_pins_draw_under_a_microampere(tmp_path, osdi):
    pins = "ven en 0 dc 1.32\nvgain gain 0 dc 0\n"
    control = OP + 'let pin_en = -i(ven)\nlet pin_gain = i(vgain)\necho "pin_en = $&pin_en"\necho "pin_gain = $&pin_gain"\n'
    values = model.run(tmp_path, "pins", model_deck(osdi, LOADS + pins, control))
    assert 0 < values["pin_en"] < 1e-6
    assert 0 < values["pin_gain"] < 1e-6


def test_model_gain_step_and_standby(tmp_path, osdi):
    ports = "v1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nv2 rfout 0 dc 0 ac 0 portnum 2 z0 50\n"
    pins = "ven en 0 dc 1.2\nvgain gain 0 dc 1.2\n"
    control = ""
    for name, alter in (("high", ""), ("low", "alter vgain dc=0\n"), ("standby", "alter ven dc=0\n")):
        control += f'{alter}sp lin 3 5.1e9 5.3e9\nlet {name} = db(s_2_1[1])\necho "{name} = $&{name}"\n'
    values = model.run(tmp_path, "step", model_deck(osdi, ports + pins, control))
    step = values["high"] - values["low"]
    assert step == pytest.approx(-20 * math.log10(case_parameters()["sharelg"]), abs=1.0)
    assert values["high"] - values["standby"] > 40
