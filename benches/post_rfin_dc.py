from pathlib import Path

import numpy as np

from ovafront import errors, post, ratings, wrdata

CASES = ["on", "off", "float"]
NAMES = ["v-sweep", "pad", "vdd", "into_pad", "rail", "dvdd", "dvss",
         "q1_vbe_rev", "q1_vce", "q2_vbe_rev", "q2_vbe_rev_gq2", "q2_vce"]
LEVELS = [("1ua", 1e-6), ("100ua", 100e-6), ("10ma", 10e-3)]
WINDOW_A = 100e-6  # pad current that the range allows

# Pad voltages at which the current is printed: under gnd, and over the rail (vdd at rest)
UNDER_GND_V = [1.0, 0.5, 0.3]
OVER_RAIL_V = [0.3, 0.5, 1.0]

# The kit's least breakdown voltages for npn13G2, and the supply's rating in doc/datasheet.md
LIMITS = {"q1_vce": ratings.BVCEO_V, "q2_vce": ratings.BVCEO_V, "q1_vbe_rev": ratings.BVEBO_V,
          "q2_vbe_rev": ratings.BVEBO_V, "vdd": 1.95}

# The twins against the pad and rail currents, which hold the 10 Gohm shunts of the deck
TWIN_ABS_A = 2e-9
TWIN_REL = 1e-3


def sweep_files(folder, case):
    return [Path(folder) / f"dc_{case}_{way}.txt" for way in ("down", "up")]


def load(paths):
    """Both sweeps of a case, each from 0 V outward, as one sweep of rising pad voltage."""
    down, up = (wrdata.read(path, names=NAMES) for path in paths)
    for path, data, sign in ((paths[0], down, -1), (paths[1], up, 1)):
        if data["v-sweep"][0] != 0 or data["pad"].size < 3 or np.any(sign * np.diff(data["pad"]) <= 0):
            raise errors.InputError(f"{path}: not a sweep from 0 V on which the pad moves {'up' if sign > 0 else 'down'}")
    data = {name: np.concatenate([down[name][:0:-1], up[name]]) for name in NAMES}
    data["q2_vbe_rev"] = np.maximum(data["q2_vbe_rev"], data["q2_vbe_rev_gq2"])
    return data


def check_twins(path, data):
    """Each twin's current against the metered currents: diodevdd against rf_esd's vdd
    rail, and diodevdd less diodevss against the current into the pad."""
    pairs = [("diodevdd", data["dvdd"], data["rail"]),
             ("diodevdd less diodevss", data["dvdd"] - data["dvss"], data["into_pad"])]
    for name, twin, metered in pairs:
        error = np.abs(twin - metered)
        bad = np.flatnonzero(error > TWIN_ABS_A + TWIN_REL * np.abs(metered))
        if bad.size:
            index = bad[0]
            raise errors.InputError(
                f"{path}: the twin gives {twin[index]:.4g} A for {name} at {data['pad'][index]:.3f} V,"
                f" the meters {metered[index]:.4g} A"
            )


def rest_index(path, pad):
    """The sweep point at the pad's rest voltage, 0 V."""
    index = int(np.argmin(np.abs(pad)))
    if abs(pad[index]) > 0.05:
        raise errors.InputError(f"{path}: no sweep point within 50 mV of 0 V on the pad")
    return index


def crossing(pad, values, start, level, step):
    """Pad voltage where values first reach level, going from the index start by step (+1
    up, -1 down), interpolated between the points beside it; None if it never does."""
    if values[start] >= level:
        return pad[start]
    stop = len(pad) if step > 0 else -1
    for index in range(start + step, stop, step):
        if values[index] >= level:
            before = index - step
            fraction = (level - values[before]) / (values[index] - values[before])
            return float(pad[before] + fraction * (pad[index] - pad[before]))
    return None


def at(path, pad, values, voltage):
    if not pad[0] <= voltage <= pad[-1]:
        raise errors.InputError(f"{path}: the sweep from {pad[0]:.3f} to {pad[-1]:.3f} V misses {voltage:.3f} V")
    return float(np.interp(voltage, pad, values))


def bound(pad, start, step, found, name):
    """A crossing as a figure, or the end of the sweep as NAME_beyond_v when there is none."""
    if found is None:
        return (f"{name}_beyond_v", float(pad[-1] if step > 0 else pad[0]))
    return (f"{name}_v", found)


def figures(paths, case):
    data = load(paths)
    path = paths[1].with_name(f"dc_{case}_*.txt")
    check_twins(path, data)
    pad, current = data["pad"], data["into_pad"]
    start = rest_index(path, pad)
    if abs(current[start]) >= LEVELS[0][1]:
        raise errors.InputError(f"{path}: {current[start] * 1e6:.3g} uA into the pad at rest")
    rail = float(data["vdd"][start])
    result = [(f"{case}_rail_v", rail)]

    # CURRENT AT CHOSEN POINTS
    for offset in UNDER_GND_V:
        result.append((f"{case}_ua_at_m{round(offset * 1000)}mv", at(path, pad, current, -offset) * 1e6))
    for offset in OVER_RAIL_V:
        result.append((f"{case}_ua_at_p{round(offset * 1000)}mv", at(path, pad, current, rail + offset) * 1e6))

    # CROSSINGS
    # Up is current into the pad with the pad above its rest, down is current out of it
    for direction, step, sign in (("up", 1, 1.0), ("down", -1, -1.0)):
        for label, level in LEVELS:
            found = crossing(pad, sign * current, start, level, step)
            result.append(bound(pad, start, step, found, f"{case}_{direction}_{label}"))
        for name, limit in LIMITS.items():
            found = crossing(pad, data[name], start, limit, step)
            result.append(bound(pad, start, step, found, f"{case}_{direction}_{name}"))

    # WORST OVER THE SWEEP, AND WITHIN 100 UA
    low = crossing(pad, -current, start, WINDOW_A, -1)
    high = crossing(pad, current, start, WINDOW_A, 1)
    inside = (pad >= (pad[0] if low is None else low)) & (pad <= (pad[-1] if high is None else high))
    for name in LIMITS:
        result.append((f"{case}_{name}_max_v", float(np.max(data[name]))))
        result.append((f"{case}_{name}_window_max_v", float(np.max(data[name][inside]))))
    return result


def main():
    folder = post.run_folder()
    for case in CASES:
        post.print_figures(figures(sweep_files(folder, case), case), "%.6g")


if __name__ == "__main__":
    post.run(main)
