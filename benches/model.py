import json
import math
import os
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

import post_twotone
from ovafront import errors, netlist, noiseparams, post, wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "lna_core.osdi"
FREQUENCY = 5.2e9
OMEGA = 2 * math.pi * FREQUENCY
TONES = (5.195e9, 5.205e9)
TONE_DBM = -30.0  # available power of each tone
MODEL_SETTLE = 300e-9
SOURCE_OHM = 50.0
SWEEP_MV = 12.0  # half-width of Q1's intrinsic fit window
TAIL_MV = 2 * SWEEP_MV  # below this, Q1's cubic gives way to an exponential
COLLECTOR_SWEEP = 0.4  # V either side of Q2's collector bias
MID = "xcascode.mid"  # as read_devices names it
RESISTORS = ("rhigh", "rppd")

# The model sees every net that it holds by name; the rest of the extracted core's nets
# (the mirror's inner nodes) are AC ground for its wiring capacitance.
MODEL_NETS = {"rfin", "base", "emit", "coll", "rfout", "vtank", "iref", "mid", "cbase"}
COUPLINGS = {("base", "emit"): "cwbe", ("base", "rfin"): "cwrb", ("coll", "rfout"): "cwco"}
TO_GROUND = {"rfin": "cwrfin", "base": "cwbase", "emit": "cwemit", "coll": "cwcoll",
             "rfout": "cwrfout", "vtank": "cwvtank", "iref": "cwiref", "mid": "cwmid", "cbase": "cwcb"}

FIXTURE = """\
vemf emf 0 dc {vdd}
rsup emf sx 1
lsup sx vdd 1n
iref vdd irefn dc 250u
rref vdd irefn 200k
cref vdd irefn 0.2p
ven enlogic 0 dc 1.2
ren enlogic en 1k
vgain gainlogic 0 dc 1.2
rgain gainlogic gain 1k
"""
CORE = """\
xdut rfcore emit coll vtank rfout vdd irefn 0 en gain lna_core
xcoils rfin pad emit coll vtank 0 lna_coils
xpad pad rfcore vdd 0 lna_pad
"""
MODEL = "xdut rfin rfout vdd irefn 0 en gain lna_va\n"

# Control lines that take the fixture from high gain into each mode
LOW_GAIN = "alter vgain dc=0\n"
STANDBY = "alter vgain dc=1.2\nalter ven dc=0\n"


# RUNS

def run(folder, name, text):
    """Run one deck and return its 'name = value' lines; a redefinition is an error."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    output = noiseparams.run_ngspice(deck)
    if re.search(r"redefinition", output, re.IGNORECASE):
        raise errors.InputError(f"{deck}: ngspice warns of a redefinition, see {deck.with_suffix('.log')}")
    # ngspice falls back to a transient when an operating point fails, and says so only here
    if re.search(r"transient op started", output, re.IGNORECASE):
        raise errors.InputError(f"{deck}: an operating point failed to converge, see {deck.with_suffix('.log')}")
    values = {}
    for key, value in re.findall(r"^(\w+) = (\S+)\s*$", output, re.MULTILINE):
        try:
            values[key] = float(value)
        except ValueError:
            raise errors.InputError(f"{deck}: {key} = {value} is not a number") from None
    return values


def need(values, names, where):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise errors.InputError(f"{where} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def header(title, with_core):
    lines = [f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}"]
    if with_core:
        # A hundred times ngspice's default gmin, because the extracted core's low-gain
        # operating point at fast_cold failed with the default and with ten times it
        lines += [f".include {os.environ['SIGNOFF_NETLIST']}", ".option gmin=1e-10"]
    lines.append(f".include {ROOT / 'circuits' / 'coils.spice'}")
    lines.append(f".include {ROOT / 'circuits' / 'lna.spice'}")
    return "\n".join(lines) + "\n"


def model_header(title, folder):
    if not OSDI.is_file():
        raise errors.InputError(f"{OSDI}: the model is not compiled (make model)")
    return (f"* {title}\n.control\npre_osdi {OSDI}\n.endc\n"
            f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {Path(folder) / 'model_params.spice'}\n"
            f".include {ROOT / 'model' / 'lna_core_va.spice'}\n"
            f".include {ROOT / 'circuits' / 'coils.spice'}\n"
            # The ESD cell as the transistor decks simulate it, from the same netlist
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include {ROOT / 'circuits' / 'lna.spice'}\n"
            f".include {ROOT / 'model' / 'lna_va.spice'}\n")


def echo(names):
    return "".join(f'echo "{name} = $&{name}"\n' for name in names)


# CORE OPERATING POINT

def inner_nets(core_text):
    """Inner nets of lna_core as the netlist names them, extracted or schematic."""
    if re.search(r"\bxcascode_mid\b", core_text):
        return {"mid": "xcascode_mid", "cbase": "cbase", "bref": "xmirror_bref", "eref": "xmirror_eref"}
    return {"mid": "xcascode.mid", "cbase": "cbase", "bref": "xmirror.bref", "eref": "xmirror.eref"}


def core_op(folder):
    """The core's operating point in high gain, and with the suffixes _low and _standby in the other modes."""
    nets = inner_nets(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    probes = {"v_base": "v(xdut.base)", "v_emit": "v(emit)", "v_mid": f"v(xdut.{nets['mid']})",
              "v_coll": "v(coll)", "v_cbase": f"v(xdut.{nets['cbase']})", "v_vtank": "v(vtank)",
              "v_iref": "v(irefc)", "v_bref": f"v(xdut.{nets['bref']})", "v_eref": f"v(xdut.{nets['eref']})",
              "i_iref": "i(vmi)", "i_emit": "i(vme)", "i_coll": "i(vmc)", "i_vdd": "i(vmv)"}
    text = header("lna_core operating point for the model", True) + FIXTURE + """\
rsrc rfin 0 50
rload rfout 0 50
vmi irefn irefc dc 0
vme emit emitc dc 0
vmc collc coll dc 0
vmv vdd vddc dc 0
xdut rfcore emit coll vtank rfout vddc irefc 0 en gain lna_core
xcoils rfin rfcore emitc collc vtank 0 lna_coils
.control
set num_threads=1
"""
    names = []
    for suffix, alter in (("", ""), ("_low", LOW_GAIN), ("_standby", STANDBY)):
        text += alter + "op\n"
        text += "".join(f"let {name}{suffix} = {probe}\n" for name, probe in probes.items())
        text += echo(name + suffix for name in probes)
        names += [name + suffix for name in probes]
    values = run(folder, "core_op", text + ".endc\n.end\n")
    return dict(zip(names, need(values, names, "core_op")))


# MODE DECODING

def switching_point(v, output, supply):
    """Input voltage where a falling logic output crosses half the supply, and its 10 to 90 % width."""
    order = np.argsort(v)
    v, output = np.asarray(v, dtype=float)[order], np.asarray(output, dtype=float)[order]

    def crossing(level):
        above = output >= level
        falls = np.flatnonzero(above[:-1] & ~above[1:])
        rises = np.flatnonzero(~above[:-1] & above[1:])
        if not above[0] or len(falls) != 1 or len(rises):
            raise errors.InputError(f"the output does not fall once through {level:.3g} V")
        i = falls[0]
        return float(v[i] + (level - output[i]) * (v[i + 1] - v[i]) / (output[i + 1] - output[i]))

    start, middle, stop = (crossing(share * supply) for share in (0.9, 0.5, 0.1))
    return middle, stop - start


def mode_decoding(folder):
    """Thresholds and widths of the en and gain decoding, and the pins' pulls, from mode_control alone."""
    text = header("lna_core mode decoding", False) + f"""\
.include {ROOT / 'circuits' / 'mode_control.spice'}
vsupply vdd 0 dc {{vdd}}
ven en 0 dc 1.2
vgain gain 0 dc 1.2
xmode en gain en_b en_v hg lg vdd 0 mode_control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let en_high = v(en)
let en_current = -i(ven)
""" + echo(["supply", "en_high", "en_current"]) + """\
alter vgain dc=0
op
let gain_current = i(vgain)
""" + echo(["gain_current"]) + """\
alter vgain dc=1.2
dc ven 0 1.2 0.5m
let output = v(en_b)
wrdata en_sweep.txt output
dc vgain 0 1.2 0.5m
let output = v(xmode.hg_b)
wrdata gain_sweep.txt output
.endc
.end
"""
    values = run(folder, "mode_decoding", text)
    supply, en_high, en_current, gain_current = need(values, ["supply", "en_high", "en_current", "gain_current"],
                                                     "mode_decoding")
    if en_current <= 0 or gain_current <= 0:
        raise errors.InputError(f"the pin pulls draw {en_current:.3g} A (en) and {gain_current:.3g} A (gain)")
    result = {"rpullen": en_high / en_current, "rpullgain": supply / gain_current}
    for pin in ("en", "gain"):
        sweep = wrdata.read(Path(folder) / f"{pin}_sweep.txt", names=["v-sweep", "output"])
        result[f"vth{pin}"], result[f"span{pin}"] = switching_point(sweep["v-sweep"], sweep["output"], supply)
    return result


# BLOCK DEVICES

def passive_values(folder, devices):
    """Resistance (DC) and capacitance (at 5.2 GHz) of every passive of the core at this corner."""
    lines, names = [], []
    for index, (path, (model, _, sizes)) in enumerate(sorted(devices.items())):
        if model not in RESISTORS + ("cap_cmim",):
            continue
        size = f"w={sizes['w']:g}u l={sizes['l']:g}u"
        bulk = " 0" if model != "cap_cmim" else ""
        lines.append(f"vp{index} p{index} 0 dc 0.1 ac 1")
        lines.append(f"x{index} p{index} 0{bulk} {model} {size}")
        names.append((index, path, model))
    control = ["op"] + [f"let dc{index} = -i(vp{index})" for index, _, _ in names]
    control += [f'echo "dc{index} = $&dc{index}"' for index, _, _ in names]
    control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    control += [f"let ac{index} = imag(-i(vp{index}))" for index, _, _ in names]
    control += [f'echo "ac{index} = $&ac{index}"' for index, _, _ in names]
    text = (header("passives of lna_core at their sizes", False) + "\n".join(lines)
            + "\n.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n")
    values = run(folder, "passives", text)
    result = {}
    for index, path, model in names:
        if model == "cap_cmim":
            result[path] = need(values, [f"ac{index}"], "passives")[0] / OMEGA
        else:
            result[path] = 0.1 / need(values, [f"dc{index}"], "passives")[0]
    return result


def unit(devices, path):
    model, _, sizes = devices[path]
    if model != "npn13G2":
        raise errors.InputError(f"{path} is {model}, not an npn13G2")
    return f"npn13G2 Nx={sizes.get('nx', 1)}"


def units(devices, prefix):
    paths = sorted(path for path, (model, nets, _) in devices.items()
                   if model == "npn13G2" and path.startswith(prefix) and set(nets) != {"gnd"})
    if not paths:
        raise errors.InputError(f"no npn13G2 units {prefix}*")
    kinds = {unit(devices, path) for path in paths}
    if len(kinds) != 1:
        raise errors.InputError(f"units {prefix}* differ: {sorted(kinds)}")
    return len(paths), kinds.pop()


OP_VARS = ["ic", "ib", "gm", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp"]
SHOWMOD = ("re", "rbx", "pc", "mc", "fc", "ps", "ms")


def model_columns(log, names):
    """Model parameters from showmod's VBIC tables, as {device: {name: value}}."""
    tables = log.split("VBIC models")[1:]
    if not tables:
        raise errors.InputError("showmod printed no VBIC models")
    result = {}
    for table in tables:
        rows = {}
        for line in table.splitlines()[1:]:
            words = line.split()
            if words and words[0] in ("model",) + tuple(names) and words[0] not in rows:
                rows[words[0]] = words[1:]
            elif not words and rows.get("model") and all(name in rows for name in names):
                break
        if "model" not in rows or any(name not in rows or len(rows[name]) != len(rows["model"]) for name in names):
            raise errors.InputError("a showmod VBIC table lacks %s" % ", ".join(names))
        for index, model in enumerate(rows["model"]):
            result[model.split(":")[0]] = {name: float(rows[name][index]) for name in names}
    return result


def emitter_ballast(devices, values, path):
    """Resistance from a unit's emitter to mid, zero for a unit with its emitter on mid."""
    emitter = devices[path][1][2]
    if emitter == MID:
        return 0.0
    found = [name for name, (model, nets, _) in devices.items()
             if model in RESISTORS and set(nets[:2]) == {emitter, MID}]
    others = [name for name, (_, nets, _) in devices.items() if emitter in nets and name not in found + [path]]
    if len(found) != 1 or others:
        raise errors.InputError(f"{path}'s emitter meets {found + others or 'nothing'},"
                                f" where it must reach mid through one resistor alone")
    return values[found[0]]


def ballast(devices, values, paths):
    """The emitter ballasts of a group of units in parallel, zero if one unit sits on mid."""
    resistances = [emitter_ballast(devices, values, path) for path in paths]
    if not resistances:
        raise errors.InputError("no units to take the ballast of")
    if min(resistances) == 0:
        return 0.0
    return 1 / sum(1 / resistance for resistance in resistances)


def units_on(devices):
    """Q2's and the dump group's units that carry current in high gain and in low gain."""
    q2 = sorted(path for path in devices if path.startswith("xcascode.xq2"))
    dump = sorted(path for path in devices if path.startswith("xcascode.xq3"))
    kept = [path for path in q2 if devices[path][1][1] == "cbase"]
    return {"high": q2, "low": kept + dump}


def emitters(devices, paths):
    """Emitter count of a group of npn13G2 units."""
    if not paths:
        raise errors.InputError("no units to count the emitters of")
    for path in paths:
        unit(devices, path)
    return sum(devices[path][2].get("nx", 1) for path in paths)


def q2_groups(devices):
    """Q2's units that stay on cbase in low gain, those that switch off, and the dump units."""
    q2_count = units(devices, "xcascode.xq2")[0]
    dump_count = units(devices, "xcascode.xq3")[0]
    on_count = sum(1 for path, (_, nets, _) in devices.items()
                   if path.startswith("xcascode.xq2") and nets[1] == "cbase")
    if not 0 < on_count < q2_count:
        raise errors.InputError(f"{on_count} of Q2's {q2_count} units have their base on cbase")
    return {"on": on_count, "switched": q2_count - on_count, "dump": dump_count}


def block_devices(folder, devices, op, q2_emitter_current, on_unit_current):
    """Q1, Q2 and Qref units at the core's operating point, Q1's intrinsic sweep, and Q2's
    units in low gain with the off units of either mode."""
    q1_count, q1 = units(devices, "xcascode.xq1")
    q2_count, q2 = units(devices, "xcascode.xq2")
    qref_count, qref = units(devices, "xmirror.xqr")
    dump = units(devices, "xcascode.xq3")[1]
    vbe1 = op["v_base"] - op["v_emit"]
    vce1 = op["v_mid"] - op["v_emit"]
    text = header("Q1, Q2 and Qref units at the core's operating point", False) + f"""\
vc1 c1 0 dc {vce1:.9g}
vb1s b1s 0 dc {vbe1:.9g}
xq1s c1 b1s 0 0 {q1} selft=0
vb2 b2 0 dc {op['v_cbase']:.9g}
ie2 e2 0 dc {q2_emitter_current / q2_count:.9g}
vc2 c2 0 dc {op['v_coll']:.9g} ac 1
xq2 c2 b2 e2 0 {q2}
vbr br 0 dc {op['v_bref'] - op['v_eref']:.9g}
vcr cr 0 dc {op['v_iref'] - op['v_eref']:.9g}
xqr cr br 0 0 {qref}
vb1a b1a 0 dc {vbe1:.9g} ac 1
vc1a c1a 0 dc {vce1:.9g}
xq1a c1a b1a 0 0 {q1}
vb1b b1b 0 dc {vbe1:.9g}
vc1b c1b 0 dc {vce1:.9g} ac 1
xq1b c1b b1b 0 0 {q1}
vb2a b2a 0 dc {op['v_cbase']:.9g}
ie2a e2a 0 dc {q2_emitter_current / q2_count:.9g} ac 1
vc2a c2a 0 dc {op['v_coll']:.9g}
xq2a c2a b2a e2a 0 {q2}
vb2l b2l 0 dc {op['v_cbase_low']:.9g}
ie2l e2l 0 dc {on_unit_current:.9g}
vc2l c2l 0 dc {op['v_coll_low']:.9g} ac 1
xq2l c2l b2l e2l 0 {q2}
vb2o b2o 0 dc {op['v_mid_low']:.9g}
vc2o c2o 0 dc {op['v_coll_low']:.9g} ac 1
xq2o c2o b2o b2o 0 {q2}
vb2s b2s 0 dc {op['v_mid_low']:.9g}
ve2s e2s 0 dc {op['v_mid_low']:.9g} ac 1
vc2s c2s 0 dc {op['v_coll_low']:.9g}
xq2s c2s b2s e2s 0 {q2}
vb3o b3o 0 dc {op['v_mid']:.9g}
ve3o e3o 0 dc {op['v_mid']:.9g} ac 1
vc3o c3o 0 dc {op['v_vtank']:.9g}
xq3o c3o b3o e3o 0 {dump}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
"""
    names = []
    for device, tag in (("xq1a", "q1"), ("xq2", "q2"), ("xqr", "qr")):
        for var in OP_VARS:
            text += f"let {tag}_{var} = @q.{device}.qnpn13g2[{var}]\n"
            names.append(f"{tag}_{var}")
    text += echo(names)
    text += "showmod all : " + " ".join(SHOWMOD) + "\n"
    text += "ac lin 1 1e6 1e6\nlet ze_lf = -real(v(e2a))\n" + echo(["ze_lf"])
    text += f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
    text += "let y22 = -i(vc2)\nlet q2_gout = real(y22)\nlet q2_cout = imag(y22) / (2 * pi * frequency)\n"
    small_signal = {"y11": "-i(vb1a)", "y21": "-i(vc1a)", "y12": "-i(vb1b)", "ye2": "-1 / v(e2a)",
                    "y22_on_low": "-i(vc2l)", "y22_off": "-i(vc2o)", "ye_off_low": "-i(ve2s)", "ye_off_high": "-i(ve3o)"}
    for name, probe in small_signal.items():
        text += f"let {name}_re = real({probe})\nlet {name}_im = imag({probe})\n"
    ac_names = ["q2_gout", "q2_cout"] + [f"{name}_{part}" for name in small_signal for part in ("re", "im")]
    text += echo(ac_names)
    start, stop = vbe1 - 0.04, vbe1 + 0.04
    text += f"save @q.xq1s.qnpn13g2[ic] @q.xq1s.qnpn13g2[vbe]\ndc vb1s {start:.6f} {stop:.6f} 0.0005\n"
    text += "let ic = @q.xq1s.qnpn13g2[ic]\nlet vbi = @q.xq1s.qnpn13g2[vbe]\nwrdata q1_sweep.txt vbi ic\n"
    low, high = op["v_coll"] - COLLECTOR_SWEEP, op["v_coll"] + COLLECTOR_SWEEP
    text += "save @q.xq2.qnpn13g2[cbc] @q.xq2.qnpn13g2[cbep] @q.xq2.qnpn13g2[cbcp]\n"
    text += f"dc vc2 {low:.6f} {high:.6f} 0.01\n"
    text += "let cbc = @q.xq2.qnpn13g2[cbc] + @q.xq2.qnpn13g2[cbep]\nlet ccs = @q.xq2.qnpn13g2[cbcp]\n"
    text += "wrdata q2_junctions.txt cbc ccs\n"
    text += ".endc\n.end\n"
    values = run(folder, "blocks", text)
    need(values, names + ac_names + ["ze_lf"], "blocks")
    resistances = model_columns((Path(folder) / "blocks.log").read_text(), SHOWMOD)
    for device in ("xq1a", "xq2", "xqr"):
        if device not in resistances:
            raise errors.InputError(f"showmod lists no model of {device}")

    sweep = wrdata.read(Path(folder) / "q1_sweep.txt", names=["v-sweep", "vbi", "ic"])
    junctions = wrdata.read(Path(folder) / "q2_junctions.txt", names=["v-sweep", "cbc", "ccs"])
    return {"q1_count": q1_count, "q2_count": q2_count, "qref_count": qref_count,
            "values": values, "q1": resistances["xq1a"], "q2": resistances["xq2"], "qr": resistances["xqr"],
            "sweep_v": sweep["vbi"], "sweep_ic": sweep["ic"],
            "q2_collector_v": junctions["v-sweep"], "q2_cbc": junctions["cbc"], "q2_ccs": junctions["ccs"]}


def cubic_at(v, current, target, half_width):
    """gm, g2 and g3 of current(v) where it crosses target, by a cubic fit over +-half_width."""
    order = np.argsort(v)
    v, current = np.asarray(v)[order], np.asarray(current)[order]
    if not (current[0] < target < current[-1]):
        raise errors.InputError(f"sweep from {current[0]:.4g} to {current[-1]:.4g} A misses {target:.4g} A")
    v0 = float(np.interp(target, current, v))
    window = np.abs(v - v0) <= half_width
    if np.count_nonzero(window) < 8:
        raise errors.InputError(f"{np.count_nonzero(window)} sweep points within {half_width * 1e3:g} mV, need 8")
    coefficients = np.polyfit(v[window] - v0, current[window], 3)
    g3, g2, gm, _ = coefficients
    return float(gm), float(g2), float(g3)


def q1_two_port(cpi, tau1, rb, re, gm, beta, cmu):
    """y11 and y21 of the model's Q1 at 5.2 GHz, emitter and collector at AC ground."""
    lag = 1 / (1 + 1j * OMEGA * tau1)
    y_pi = 1j * OMEGA * cpi + gm / beta
    degeneration = 1 + re * (y_pi + gm * lag)
    x = 1 / (1 + rb * (y_pi / degeneration + 1j * OMEGA * cmu))
    return (1 - x) / rb, gm * lag * x / degeneration


def depletion_capacitance(cj0, v, pc, mc, fc):
    """dq/dv of the junction charge that the model uses, linear beyond fc as in SPICE."""
    if v < fc * pc:
        return cj0 / (1 - v / pc) ** mc
    return cj0 * (1 - fc * (1 + mc) + mc * v / pc) / (1 - fc) ** (1 + mc)


def fit_junction(v, capacitance, mj, fc, pj_start):
    """Zero-bias capacitance and built-in voltage of a junction from C(v), at the device's temperature."""
    v, capacitance = np.asarray(v), np.asarray(capacitance)
    if len(v) < 8 or not np.all(capacitance > 0):
        raise errors.InputError(f"junction sweep of {len(v)} points, or with a capacitance not above zero")

    def residual(unknown):
        cj0, pj = unknown[0] * 1e-15, unknown[1]
        return [depletion_capacitance(cj0, x, pj, mj, fc) / c - 1 for x, c in zip(v, capacitance)]

    start = [float(np.median(capacitance)) * 1e15, pj_start]
    result = least_squares(residual, start, bounds=([1e-3, 0.05], [1e5, 3.0]))
    if not result.success or max(abs(r) for r in result.fun) > 0.02:
        raise errors.InputError(f"junction fit misses the sweep by up to {max(abs(r) for r in result.fun):.1%}")
    return result.x[0] * 1e-15, float(result.x[1])


def fit_q1(y11, y21, rb, re, gm, beta, cmu, cpi_start):
    """Cpi and the excess-phase lag that give the units' own Im(y11) and phase of y21."""
    def residual(unknown):
        y11_model, y21_model = q1_two_port(unknown[0] * 1e-15, unknown[1] * 1e-12, rb, re, gm, beta, cmu)
        return [(y11_model.imag - y11.imag) / abs(y11), np.angle(y21_model / y21)]

    result = least_squares(residual, [cpi_start * 1e15, 0.0], bounds=([1.0, -5.0], [5e3, 50.0]))
    if not result.success or max(abs(r) for r in result.fun) > 1e-6:
        raise errors.InputError(f"Q1's Cpi and lag fit left residuals {list(result.fun)}")
    return result.x[0] * 1e-15, result.x[1] * 1e-12


def tail_knee(ic0, gm, g2, g3, vtail):
    """Current and slope of Q1's cubic at vtail, where the model continues it as an exponential."""
    current = ic0 + gm * vtail + g2 * vtail ** 2 + g3 * vtail ** 3
    slope = gm + 2 * g2 * vtail + 3 * g3 * vtail ** 2
    if current <= 0 or slope <= 0:
        raise errors.InputError(f"Q1's cubic gives {current:.4g} A and {slope:.4g} S at {vtail * 1e3:g} mV")
    return current, slope


# MODES

def cascode_share(folder, op):
    """Share of Q2's current that reaches coll at 5.2 GHz in low gain, against high gain's.

    The cascode block and its base bias run at the core's operating point with Q1 driven
    at its base and every other pin held, so the switched bases' own RF swing counts."""
    subckts = netlist.read_subckts([ROOT / "circuits" / "cascode.spice"])
    if "cascode" not in subckts:
        raise errors.InputError("circuits/cascode.spice holds no .subckt cascode")
    nodes = {"rfin": "base", "gnd": "0"}
    ports = " ".join(nodes.get(port, port) for port in subckts["cascode"][0])
    text = header("cascode block in either gain", False) + f"""\
.include {ROOT / 'circuits' / 'cascode.spice'}
.include {ROOT / 'circuits' / 'cascode_bias.spice'}
vsupply vdd 0 dc {{vdd}}
vbase base 0 dc {op['v_base']:.9g} ac 1
vemit emit 0 dc {op['v_emit']:.9g}
vcoll coll 0 dc {op['v_coll']:.9g}
vtank vtank 0 dc {op['v_vtank']:.9g}
vhigh hg 0 dc {{vdd}}
vlow lg 0 dc 0
venv en_v 0 dc {{vdd}}
xcascode {ports} cascode
xcbias vtank cbase 0 cascode_bias
.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let coll_high = mag(i(vcoll))
""" + echo(["coll_high"]) + f"""\
alter vhigh dc=0
alter vlow dc=$supply
alter vcoll dc={op['v_coll_low']:.9g}
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let coll_low = mag(i(vcoll))
""" + echo(["coll_low"]) + ".endc\n.end\n"
    high, low = need(run(folder, "cascode_share", text), ["coll_high", "coll_low"], "cascode_share")
    if not 0 < low < high:
        raise errors.InputError(f"coll takes {low:.4g} A in low gain against {high:.4g} A in high gain")
    return low / high


def standby(op):
    """Pull-down of the mirror node and the holder at mid, from the core in standby."""
    for name in ("i_iref_standby", "i_vdd_standby", "v_iref_standby", "v_mid_standby"):
        if op[name] <= 0:
            raise errors.InputError(f"{name} is {op[name]:.4g} in standby")
    if op["i_vdd_standby"] > 0.01 * op["i_vdd"]:
        raise errors.InputError(f"the core draws {op['i_vdd_standby']:.4g} A in standby, {op['i_vdd']:.4g} A in high gain")
    return {"roff": op["v_iref_standby"] / op["i_iref_standby"], "rhold": op["v_mid_standby"] / op["i_vdd_standby"]}


# WIRING

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)", text.lower())
    if not match:
        raise errors.InputError(f"wire capacitor value {text} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def wiring(core_text, nets):
    """Capacitance of the extraction's wires, lumped onto the nets that the model holds."""
    body = re.search(r"^\.subckt lna_core\b.*?^\.ends", core_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise errors.InputError("no .subckt lna_core in the netlist")
    names = {"xcascode_mid": "mid", nets["cbase"]: "cbase"}
    totals = {key: 0.0 for key in list(COUPLINGS.values()) + list(TO_GROUND.values())}
    for a, b, value in re.findall(r"^C\w*\s+(\S+)\s+(\S+)\s+(\S+)", body.group(0), re.MULTILINE | re.IGNORECASE):
        farad = spice_number(value)
        a, b = names.get(a, a), names.get(b, b)
        pair = tuple(sorted((a, b)))
        if pair in COUPLINGS:
            totals[COUPLINGS[pair]] += farad
            continue
        for side in (a, b):
            if side in MODEL_NETS:
                totals[TO_GROUND[side]] += farad
    return totals


# PARAMETERS

def parameters(folder):
    devices = netlist.read_devices(ROOT / "circuits")
    core_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    op = core_op(folder)
    value = passive_values(folder, devices)
    rfeed = value["xmirror.xrfeed"]
    rcomp = value["xmirror.xrcomp"]
    rbl = value["xcascode.xrbl"]

    # DC balance of the core's own operating point
    ib1 = (op["v_iref"] - op["v_base"]) / rfeed
    ic1 = op["i_emit"] - ib1
    ibl = op["v_mid"] / rbl
    ibr = (op["v_iref"] - op["v_bref"]) / rcomp
    icr = op["i_iref"] - ib1 - ibr

    # Q2's collectors also draw Rq's current, which stays inside the core
    rq = value["xload.xrq"]
    ic2 = op["i_coll"] + (op["v_vtank"] - op["v_coll"]) / rq
    ic2_low = op["i_coll_low"] + (op["v_vtank_low"] - op["v_coll_low"]) / rq

    alpha2 = ic2 / (ic1 + ibl)
    groups = q2_groups(devices)
    on = units_on(devices)
    re2 = ballast(devices, value, on["high"])
    blocks = block_devices(folder, devices, op, ic1 + ibl, ic2_low / alpha2 / groups["on"])
    q = blocks["values"]
    n1, nr = blocks["q1_count"], blocks["qref_count"]
    re_q1 = blocks["q1"]["re"] / n1
    rb_q1 = (blocks["q1"]["rbx"] + 1 / q["q1_gx"]) / n1
    gm, g2, g3 = cubic_at(blocks["sweep_v"], blocks["sweep_ic"], ic1 / n1, SWEEP_MV * 1e-3)
    y = {name: n1 * complex(q[f"{name}_re"], q[f"{name}_im"]) for name in ("y11", "y21", "y12")}
    ye2 = blocks["q2_count"] * complex(q["ye2_re"], q["ye2_im"])
    cmu = -y["y12"].imag / OMEGA
    q2, n2 = blocks["q2"], blocks["q2_count"]
    vbc2 = op["v_cbase"] - op["v_coll"]
    cjc2, pc2 = fit_junction(op["v_cbase"] - blocks["q2_collector_v"], n2 * blocks["q2_cbc"], q2["mc"], q2["fc"], q2["pc"])
    cjs2, ps2 = fit_junction(-blocks["q2_collector_v"], n2 * blocks["q2_ccs"], q2["ms"], q2["fc"], q2["ps"])
    cpi, tau1 = fit_q1(y["y11"], y["y21"], rb_q1, re_q1, n1 * gm, ic1 / ib1, cmu, n1 * q["q1_cbe"])
    vtail = -TAIL_MV * 1e-3
    tail_knee(ic1, n1 * gm, n1 * g2, n1 * g3, vtail)

    # Units at coll in low gain, off units at mid
    small = {name: complex(q[f"{name}_re"], q[f"{name}_im"]) for name in ("y22_on_low", "y22_off", "ye_off_low", "ye_off_high")}
    coll_low = groups["on"] * small["y22_on_low"] + groups["switched"] * small["y22_off"]
    vbc2_low = op["v_cbase_low"] - op["v_coll_low"]

    run_noise = core_noise(folder)
    rn, gu, ycor = run_noise.params.correlation_form()

    p = {
        "cdc": value["xcascode.xcdc"], "cex": value["xcascode.xcex"],
        "rb": rb_q1, "re": re_q1,
        "cpi": cpi, "cmu": cmu, "tau1": tau1,
        "ic0": ic1, "vbe0": op["v_base"] - op["v_emit"] - ib1 * rb_q1 - op["i_emit"] * re_q1,
        "gm": n1 * gm, "g2": n1 * g2, "g3": n1 * g3, "beta": ic1 / ib1,
        "rfeed": rfeed, "rcomp": rcomp, "rbal": value["xmirror.xrbal"],
        "icr0": icr, "vbr0": op["v_bref"] - op["v_eref"],
        "nvtr": q["qr_ic"] / q["qr_gm"] + icr * blocks["qr"]["re"] / nr,
        "betar": icr / ibr, "cpir": nr * (q["qr_cbe"] + q["qr_cbex"]),
        "cm": value["xmirror.xcma"] + value["xmirror.xcmb"], "rcm": value["xmirror.xrcm"],
        "ie20": ic1 + ibl, "vbe20": op["v_cbase"] - op["v_mid"] - (ic1 + ibl) * re2,
        "nvt2": (ic1 + ibl) * q["ze_lf"] / blocks["q2_count"], "alpha2": alpha2,
        "cpi2": ye2.imag / OMEGA, "re2": re2, "re2lg": ballast(devices, value, on["low"]),
        "area2lg": emitters(devices, on["low"]) / emitters(devices, on["high"]),
        "cmid": n1 * q["q1_cbcp"], "rbl": rbl,
        "rcb": value["xcbias.xrcb"], "ccb": value["xcbias.xccb"],
        "cout": n2 * q["q2_cout"] - depletion_capacitance(cjc2, vbc2, pc2, q2["mc"], q2["fc"])
                - depletion_capacitance(cjs2, -op["v_coll"], ps2, q2["ms"], q2["fc"]),
        "cjc2": cjc2, "pc2": pc2, "mc2": q2["mc"], "fc2": q2["fc"], "cjs2": cjs2, "ps2": ps2, "ms2": q2["ms"],
        "gout": blocks["q2_count"] * q["q2_gout"],
        "vcoll0": op["v_coll"],
        "c1": value["xload.xc1"], "c2": value["xload.xc2"], "rq": rq,
        "rf": value["xfilter.xrf"], "cf": sum(c for path, c in value.items() if path.startswith("xfilter.xcf")),
        "rn": rn, "gu": gu, "gcor": ycor.real, "ccor": ycor.imag / OMEGA,
        "vtail": vtail, "sharelg": cascode_share(folder, op),
        "cmidhg": groups["dump"] * small["ye_off_high"].imag / OMEGA,
        "cmidlg": groups["switched"] * small["ye_off_low"].imag / OMEGA,
        "coutlg": coll_low.imag / OMEGA - depletion_capacitance(cjc2, vbc2_low, pc2, q2["mc"], q2["fc"])
                  - depletion_capacitance(cjs2, -op["v_coll_low"], ps2, q2["ms"], q2["fc"]),
        "goutlg": coll_low.real, "vcolllg": op["v_coll_low"],
    }
    p.update(mode_decoding(folder))
    p.update(standby(op))
    p.update(wiring(core_text, inner_nets(core_text)))
    for name, number in p.items():
        if not math.isfinite(number):
            raise errors.InputError(f"model parameter {name} is {number}")
    write_parameters(folder, p, run_noise)
    return p, run_noise


def coil_loss(inductance):
    return 2 * math.pi * FREQUENCY * inductance / 8  # Q of 8, as circuits/coil_q8.spice


def core_noise(folder):
    """Noise parameters at the core's own input, with Le and Ld lossy but noiseless.

    A capacitive source leaves nin without a DC path here, since Lg is left out, so a
    noiseless 1 Gohm holds it at ground."""
    path = Path(folder) / "core_two_port.cir"
    path.write_text(header("lna_core as a two-port at its own input, without Lg", True) + FIXTURE + f"""\
xdut nin emit coll vtank nout vdd irefn 0 en gain lna_core
rdc nin 0 1e9 noisy=0
lle emit lex 0.25n
rle lex 0 {coil_loss(0.25e-9):.9g} noisy=0
lld vtank ldx 2n
rld ldx coll {coil_loss(2e-9):.9g} noisy=0
rload nout 0 50 noisy=0
""")
    result = noiseparams.measure(path, FREQUENCY, Path(folder) / "noise_points")
    noiseparams.write_json(result, Path(folder) / "core_noise.json")
    return result


def write_parameters(folder, p, run_noise):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    lines = [f"* lna_core_va parameters at {corner}, written by benches/model.py from runs of the core's blocks"]
    lines += [f".param va_{name}={number:.9g}" for name, number in p.items()]
    (Path(folder) / "model_params.spice").write_text("\n".join(lines) + "\n")
    data = {"corner": corner, "generated_by": "benches/model.py", "parameters": p,
            "noise_at_core_input": run_noise.figures()}
    (Path(folder) / "model_params.json").write_text(json.dumps(data, indent=2) + "\n")


# MODEL AGAINST THE TRANSISTORS

def s21_deck(text):
    """S21 at 5.2 GHz in high gain, then in low gain, which the deck is left in."""
    return text + f"""\
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 3 5.1e9 5.3e9
let s21_db = db(s_2_1[1])
echo "s21_db = $&s21_db"
{LOW_GAIN}sp lin 3 5.1e9 5.3e9
let s21_low_db = db(s_2_1[1])
echo "s21_low_db = $&s21_low_db"
"""


def compare_s21(folder):
    """S21 of the transistors and the model in either gain, and the model's own Q1 current and low-gain share."""
    core = header("lna_core S21 at 5.2 GHz", True) + FIXTURE + CORE
    core = s21_deck(core) + ".endc\n.end\n"
    transistors = need(run(folder, "core_sp", core), ["s21_db", "s21_low_db"], "core_sp")
    model = model_header("lna_va S21 at 5.2 GHz", folder) + FIXTURE + MODEL
    model = s21_deck(model) + """\
op
let model_share_low = @n.xdut.xcore.n1[share]
echo "model_share_low = $&model_share_low"
alter vgain dc=1.2
op
let model_ic_ma = @n.xdut.xcore.n1[ic] * 1000
echo "model_ic_ma = $&model_ic_ma"
.endc
.end
"""
    values = need(run(folder, "model_sp", model), ["s21_db", "s21_low_db", "model_ic_ma", "model_share_low"], "model_sp")
    return {"transistors": transistors[0], "transistors_low": transistors[1], "model": values[0],
            "model_low": values[1], "ic_ma": values[2], "share_low": values[3]}


def model_two_tone(folder):
    """The model's two-tone, timed and read as the transistor two-tone bench reads its own.

    The spacing and the level are the row's unless signoff sim sets them with --at."""
    spacing = float(os.environ.get("SIGNOFF_SPACING", TONES[1] - TONES[0]))
    level = float(os.environ.get("SIGNOFF_PIN", TONE_DBM))
    f1, f2 = post_twotone.tones(spacing)
    emf = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (level / 10))
    # The model settles as the transistors do, but where one IM3 product nearly cancels
    # (below -70 dBc at fast_cold) its intercept needs longer to hold within the check
    stop = MODEL_SETTLE + post_twotone.GAP + post_twotone.window(spacing)
    text = model_header("lna_va two-tone", folder) + FIXTURE + f"""\
vtone1 src tonemid dc 0 sin(0 {emf:.9g} {f1:.9g})
vtone2 tonemid 0 dc 0 sin(0 {emf:.9g} {f2:.9g})
rsrc src rfin {SOURCE_OHM:g}
rload rfout 0 50
{MODEL}* The IM3 products lie 50 to 80 dB under the tones, a few microvolts, so the model's
* transient runs with the transistor bench's tolerances, every step at 2 ps. This
* line comes after the header's .options, and ngspice runs with the last one.
.options reltol={post_twotone.RELTOL:g} vntol={post_twotone.VNTOL:g} trtol={post_twotone.TRTOL:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.9g} {post_twotone.SETTLE:.9g} 2p
let source = v(src)
let output = v(rfout)
wrdata {post_twotone.FILE} source output
option
.endc
.end
"""
    deck = Path(folder) / "model_two_tone.sp"
    deck.write_text(text)
    post_twotone.run_listed(deck)
    log = deck.with_suffix(".log")
    post_twotone.check_tolerances(post_twotone.tolerances(log), log)
    return post_twotone.reading(folder, spacing, level)[0]


def noise_figure(text):
    text += """\
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload rfout 0 50 noisy=0
.control
set num_threads=1
let dt = 16.85 - $temp
alter @rsrc[dtemp] = dt
noise v(rfout) vsrc lin 1 5.2e9 5.2e9
setplot noise1
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
"""
    return text


def compare_noise(folder):
    core = noise_figure(header("lna_core NF at 50 ohm, 5.2 GHz", True) + FIXTURE + CORE)
    model = noise_figure(model_header("lna_va NF at 50 ohm, 5.2 GHz", folder) + FIXTURE + MODEL)
    figures = []
    for name, text in (("core_noise_50", core), ("model_noise_50", model)):
        text += 'echo "nf_db = $&nf_db"\n.endc\n.end\n'
        figures.append(need(run(folder, name, text), ["nf_db"], name)[0])
    return figures


def main():
    folder = post.run_folder()
    p, run_noise = parameters(folder)
    s21 = compare_s21(folder)
    reading = model_two_tone(folder)
    nf_core, nf_model = compare_noise(folder)
    post.print_figures([
        ("s21_error_db", abs(s21["model"] - s21["transistors"])),
        ("s21_model_db", s21["model"]),
        ("s21_transistors_db", s21["transistors"]),
        ("s21_error_low_db", abs(s21["model_low"] - s21["transistors_low"])),
        ("s21_low_model_db", s21["model_low"]),
        ("s21_low_transistors_db", s21["transistors_low"]),
        ("model_share_low", s21["share_low"]),
        ("iip3_dbm", reading.iip3_dbm),
        ("im3_lower_dbc", reading.im3_lower_dbc),
        ("im3_upper_dbc", reading.im3_upper_dbc),
        ("model_ic_ma", s21["ic_ma"]),
        ("nf_model_db", nf_model),
        ("nf_transistors_db", nf_core),
        ("fmin_core_db", run_noise.params.fmin_db),
    ])


if __name__ == "__main__":
    post.run(main)
