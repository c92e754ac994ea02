import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BOLTZMANN = 1.380649e-23
KIT = "ihp-sg13g2"
TOLERANCE = 0.03  # relative, on the density

DECK = """* {device} thermal noise at {temp} C
.lib cornerRES.lib res_typ
.temp {temp}
iin 0 out dc 1u ac 1
xr out 0 0 {device} w={w} l={l}
.control
set num_threads=1
op
let resistance = v(out) / 1u
print resistance
noise v(out) iin lin 3 1e6 1e7
setplot noise1
let density = onoise_spectrum[1]
print density
.endc
.end
"""

# sizes of Rcb and Rfeed
RESISTORS = [
    ("rppd", "2u", "7.5u"),
    ("rhigh", "2u", "14u"),
]


def kit_ngspice_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's resistor models cannot be found")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    for needed in (folder / ".spiceinit", folder / "models" / "cornerRES.lib", folder / "osdi" / "r3_cmc.osdi"):
        if not needed.is_file():
            pytest.fail(f"the kit is incomplete: {needed} is missing")
    return folder


def run_deck(folder, deck):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text((kit_ngspice_folder() / ".spiceinit").read_text())
    (folder / "poly.sp").write_text(deck)
    env = dict(os.environ, PDK=KIT)
    result = subprocess.run(
        [ngspice, "-b", "poly.sp"], cwd=folder, env=env, capture_output=True, text=True
    )
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
        pytest.fail("ngspice failed:\n" + log[-2000:])
    return log


def read_value(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if match is None:
        pytest.fail(f"ngspice printed no {name}:\n" + log[-2000:])
    return float(match.group(1))


@pytest.mark.parametrize("temp", [27, -40, 85])
@pytest.mark.parametrize("device, w, l", RESISTORS)
def test_full_thermal_noise(tmp_path, device, w, l, temp):
    log = run_deck(tmp_path, DECK.format(device=device, w=w, l=l, temp=temp))
    resistance = read_value(log, "resistance")
    density = read_value(log, "density")

    assert resistance > 0
    expected = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * resistance)
    assert density == pytest.approx(expected, rel=TOLERANCE), (
        f"{device} of {resistance:.1f} ohm at {temp} C reads {density:.4g} V/sqrt(Hz),"
        f" full thermal noise is {expected:.4g}"
    )


def test_small_rppd_reads_known_density(tmp_path):
    # 2 um by 2 um rppd, about 294 ohm, 2.2 nV/sqrt(Hz) at 27 C
    log = run_deck(tmp_path, DECK.format(device="rppd", w="2u", l="2u", temp=27))
    assert read_value(log, "resistance") == pytest.approx(294, rel=0.02)
    assert read_value(log, "density") == pytest.approx(2.2e-9, rel=0.02)
