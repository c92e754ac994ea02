import re
import shutil
import subprocess
import sys
from pathlib import Path

from ovafront import errors, measure
from post_ramp import FINAL_WINDOW, ORDERS, load

ROOT = Path(__file__).resolve().parent.parent
SCRATCH = ROOT / "build" / "selfheat"
RUN = Path("build/signoff/lna.sim.ramp/spec/ramp/tt")
HBT_FILES = ["circuits/cascode.spice", "circuits/mirror_bias.spice"]
THRESHOLD_MV = 5.0


def copy(name, selft):
    folder = SCRATCH / name
    if folder.exists():
        shutil.rmtree(folder)
    for part in ("circuits", "benches", "signoff", "ovafront"):
        if (ROOT / part).is_dir():
            shutil.copytree(ROOT / part, folder / part)
    if not selft:
        for file in HBT_FILES:
            path = folder / file
            text, count = re.subn(r"^(x\S+ .* npn13G2 .*?)(\s*;.*)?$", r"\1 selft=0\2", path.read_text(), flags=re.MULTILINE)
            if count == 0:
                sys.exit("error: no npn13G2 instance in %s" % file)
            path.write_text(text)
    return folder


def simulate(folder):
    # The extraction carries no selft, so both copies simulate the schematic
    command = ["signoff", "sim", "signoff/lna.toml", "ramp", "--corner", "tt", "--samples", "0", "--schematic"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if "vce_peak_v=" not in result.stdout:
        sys.exit("error: ramp at tt gave no figures in %s:\n%s%s" % (folder, result.stdout, result.stderr))
    figures = dict(re.findall(r"(\w+)=([-0-9.eE+]+)", result.stdout.splitlines()[0]))
    steady = {}
    for order in ORDERS:
        run = load(folder / RUN, order)
        for vector in ("vce_q1", "vce_q2"):
            steady["%s_%s_end_v" % (vector, order)] = measure.window_mean(run["time"], run[vector], FINAL_WINDOW)
    figures = {name: float(value) for name, value in figures.items() if name.startswith("vce_")}
    figures.update(steady)
    return figures


def main():
    heated = simulate(copy("on", True))
    isothermal = simulate(copy("off", False))

    print("# Self-heating on (kit default) and off (selft=0 on every npn13G2), ramp bench at tt")
    print("# schematic, without wire loads")
    print("# made by: python3 benches/selfheat_check.py > runs/selfheat_tt.txt (bench Python first on PATH)")
    print("%-20s %10s %10s %10s" % ("figure", "on_v", "off_v", "diff_mv"))
    largest = 0.0
    for name in sorted(heated):
        difference = (heated[name] - isothermal[name]) * 1e3
        largest = max(largest, abs(difference))
        print("%-20s %10.5f %10.5f %10.2f" % (name, heated[name], isothermal[name], difference))
    print("largest difference %.2f mV, threshold %.1f mV: %s" % (largest, THRESHOLD_MV, "under" if largest < THRESHOLD_MV else "over"))


if __name__ == "__main__":
    try:
        main()
    except errors.InputError as error:
        sys.exit("error: %s" % error)
