import re
from pathlib import Path

import numpy as np

from ovafront import errors, post, wrdata

REFERENCE = "reference.txt"
TEMPERATURE = "temperature.txt"
VECTORS = ["core", "q1_vce", "q2_vce"]
NOMINAL_UA = 250.0
TEMPERATURES_C = (105.0, 125.0)
LAYOUT = Path(__file__).resolve().parents[1] / "layout" / "lna_core.py"


def sized_current_ma(name="CORE_MA", path=LAYOUT):
    """A current that the drawn wiring is sized for, as layout/lna_core.py states it."""
    path = Path(path)
    if not path.is_file():
        raise errors.InputError(f"{path}: no layout script")
    found = re.findall(rf"^{name} = ([0-9.]+)$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise errors.InputError(f"{path}: {len(found)} lines {name}, not one")
    return float(found[0])


def load(folder, name, scale):
    path = Path(folder) / name
    data = wrdata.read(path, names=[scale] + VECTORS)
    sweep = data[scale]
    if sweep.size < 2 or np.any(np.diff(sweep) <= 0):
        raise errors.InputError(f"{path}: {scale} does not rise from point to point")
    return path, sweep, data


def at(path, sweep, values, point, unit):
    if not sweep[0] <= point <= sweep[-1]:
        raise errors.InputError(f"{path}: the sweep from {sweep[0]:g} to {sweep[-1]:g} {unit} misses {point:g} {unit}")
    return float(np.interp(point, sweep, values))


def crossing(path, sweep, values, level):
    """First point of the sweep where values reach level, interpolated between the points beside it."""
    above = np.flatnonzero(values >= level)
    if above.size == 0:
        raise errors.InputError(f"{path}: the core current stays under {level:g} mA up to the end of the sweep")
    first = above[0]
    if first == 0:
        raise errors.InputError(f"{path}: the core current is at {level:g} mA or more from the first point")
    low, high = values[first - 1], values[first]
    return float(sweep[first - 1] + (level - low) / (high - low) * (sweep[first] - sweep[first - 1]))


def figures(folder, budget_ma):
    # REFERENCE CURRENT
    path, sweep, data = load(folder, REFERENCE, "i-sweep")
    reference_ua = sweep * 1e6
    core_ma = data["core"] * 1e3
    budget_ua = crossing(path, reference_ua, core_ma, budget_ma)
    below = reference_ua <= budget_ua
    result = [
        ("core_nominal_ma", at(path, reference_ua, core_ma, NOMINAL_UA, "uA")),
        ("iref_budget_ua", budget_ua),
        ("q1_vce_to_budget_v", float(data["q1_vce"][below].max())),
        ("q2_vce_to_budget_v", float(data["q2_vce"][below].max())),
    ]

    # TEMPERATURE
    path, sweep, data = load(folder, TEMPERATURE, "temp-sweep")
    for temperature in TEMPERATURES_C:
        upto = sweep <= temperature
        at(path, sweep, data["core"], temperature, "C")
        name = "t%d" % temperature
        result += [
            (f"core_max_{name}_ma", float(data["core"][upto].max()) * 1e3),
            (f"q1_vce_max_{name}_v", float(data["q1_vce"][upto].max())),
            (f"q2_vce_max_{name}_v", float(data["q2_vce"][upto].max())),
        ]
    return result


def main():
    post.print_figures(figures(post.run_folder(), sized_current_ma()))


if __name__ == "__main__":
    post.run(main)
