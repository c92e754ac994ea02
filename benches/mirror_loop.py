import os
import re
import shutil
import sys
import tomllib
from pathlib import Path

from ovafront import noiseparams
from ovafront.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "mirror_loop"
CELLS = ["coil_q8", "coils", "cascode", "cascode_bias", "lc_load", "supply_filter", "mode_control", "lna_core", "lna"]
FIGURES = ["loop_dc_db", "crossover_hz", "phase_margin_deg", "step_overshoot_pct", "step_settle_ns"]
COLUMNS = FIGURES + ["margin_cm_shorted_deg"]

FIXTURE = """\
vemf emf 0 dc {vdd}
rsup emf sx 1
lsup sx vdd 1n
vpin vdd vddcore dc 0
iref vdd irefn dc 250u
rref vdd irefn 200k
cref vdd irefn 0.2p
rsrc rfin 0 50
rload rfout 0 50
vlogic logic 0 dc 1.2
ren logic en 1k
rgain logic gain 1k
xdut rfin rfout vddcore irefn 0 en gain lna
"""

# The loop is broken where the compensation resistor leaves the mirror node. The load side
# is 200 kohm into Qref's base and the driver side is Cm near crossover, so a series
# voltage injection alone gives the loop gain.
LOOP_CONTROL = """\
.control
set num_threads=1
op
ac dec 50 1e4 1e10
let loop = -v(irefn) / v(xdut.xcore.xmirror.loop_break)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac loop_dc_db find loop_db at=1e4
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=crossover_hz
let phase_margin_deg = 180 + crossover_deg
print phase_margin_deg
.endc
"""

# A 5% step of the reference with a 1 ns edge, on the mirror as drawn
STEP_CONTROL = """\
.control
set num_threads=1
tran 0.2n 3u 0 1n
let core = i(vpin)
meas tran core_before avg core from=0.8u to=1u
meas tran core_after avg core from=2.8u to=3u
meas tran core_peak max core from=1u to=3u
let step_size = core_after - core_before
let step_overshoot_pct = 100 * (core_peak - core_after) / step_size
let band = 0.01 * abs(step_size)
let outside = abs(core - core_after) gt band
print step_overshoot_pct
meas tran settled_at when outside=0.5 fall=last
let step_settle_ns = (settled_at - 1u) * 1e9
print step_settle_ns
.endc
"""


def library(kind, corner):
    return "%s_%s" % (kind, corner.get(kind, "typ"))


def header(corner, mirror):
    lines = ["* mirror loop at %s" % corner["name"]]
    for kind, file in (("hbt", "cornerHBT.lib"), ("res", "cornerRES.lib"), ("cap", "cornerCAP.lib")):
        lines.append(".lib %s %s" % (file, library(kind, corner)))
    lines.append(".temp %g" % corner["temp"])
    lines.append(".param vdd=%g" % corner["vdd"])
    for cell in CELLS:
        lines.append(".include %s" % (ROOT / "circuits" / ("%s.spice" % cell)))
    lines.append(".include %s" % mirror)
    return "\n".join(lines) + "\n"


def broken_mirror(short_cm_resistor=False):
    text = (ROOT / "circuits" / "mirror_bias.spice").read_text()
    if short_cm_resistor:
        # Cm straight to gnd, to show what its series rppd adds
        text, count = re.subn(r"^xrcm\s+(\S+)\s+(\S+)\s.*$", r"vrcm \1 \2 dc 0", text, flags=re.MULTILINE)
        if count != 1:
            sys.exit("error: no single xrcm in circuits/mirror_bias.spice")
    pattern = re.compile(r"^(xrcomp\s+)iref(\s)", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        sys.exit("error: no single xrcomp from iref in circuits/mirror_bias.spice")
    text = pattern.sub(r"\1loop_break\2", text)
    return text.replace(".ends mirror_bias", "vloop iref loop_break dc 0 ac 1\n.ends mirror_bias")


def run(folder, name, deck):
    path = folder / ("%s.sp" % name)
    path.write_text(deck)
    try:
        log = noiseparams.run_ngspice(path)
    except InputError as error:
        sys.exit("error: %s" % error)
    if re.search(r"failed", log, re.IGNORECASE):
        sys.exit("error: %s at %s failed, see %s" % (name, folder.name, path.with_suffix(".log")))
    values = {}
    for match in re.finditer(r"^(\w+)\s+=\s+(\S+)", log, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values


def main():
    if "PDK_ROOT" not in os.environ:
        sys.exit("error: PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    os.environ["PDK"] = "ihp-sg13g2"
    limits = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())

    print("# Mirror bias loop, schematic with estimated wire loads, whole amplifier in the bench fixture")
    print("# made by: python3 benches/mirror_loop.py > runs/mirror_loop.txt (PDK_ROOT set)")
    print("# loop gain: .ac with a series voltage injection where xrcomp leaves the mirror node")
    print("# step: reference 250 to 262.5 uA in 1 ns, overshoot and 1% settling of the core current")
    print("# margin_cm_shorted_deg: the same loop with Cm's series rppd replaced by a short")
    print("%-10s %12s %14s %18s %20s %16s %23s" % ("corner", *COLUMNS))
    for corner in limits["corner"]:
        folder = BUILD / corner["name"]
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
        (folder / "mirror_loop.spice").write_text(broken_mirror())
        (folder / "mirror_loop_cm_shorted.spice").write_text(broken_mirror(short_cm_resistor=True))

        values = run(folder, "loop", header(corner, "mirror_loop.spice") + FIXTURE + LOOP_CONTROL + ".end\n")
        step_deck = header(corner, ROOT / "circuits" / "mirror_bias.spice")
        step_deck += FIXTURE.replace("dc 250u", "pwl(0 250u 1u 250u 1.001u 262.5u)")
        values.update(run(folder, "step", step_deck + STEP_CONTROL + ".end\n"))

        shorted_deck = header(corner, "mirror_loop_cm_shorted.spice") + FIXTURE + LOOP_CONTROL
        shorted = run(folder, "loop_cm_shorted", shorted_deck + ".end\n")
        if "phase_margin_deg" in shorted:
            values["margin_cm_shorted_deg"] = shorted["phase_margin_deg"]

        missing = [name for name in COLUMNS if name not in values]
        if missing:
            sys.exit("error: %s gave no %s" % (corner["name"], ", ".join(missing)))
        print("%-10s %12.2f %14.4g %18.1f %20.2f %16.1f %23.1f" % (corner["name"], *[values[name] for name in COLUMNS]))


if __name__ == "__main__":
    main()
