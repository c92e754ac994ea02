from pathlib import Path

import numpy as np

import post_tone_sweep
from ovafront import errors, measure, post, wrdata

LEVELS_DBM = list(range(-10, 11, 2))
NAMES = ["time", "source", "pad", "vdd", "mirror", "into_pad", "rail", "dvdd", "dvss",
         "emit", "base", "mid", "coll", "cbase", "gq2", "supply"]
COLUMNS = ["q1_vbe_rev_v", "q1_vce_v", "q2_vce_v", "q2_vbe_rev_v", "vdd_max_v", "pad_max_v", "pad_min_v",
           "dvdd_peak_ma", "dvdd_mean_ma", "dvss_peak_ma", "dvss_mean_ma", "drift_mv", "settled"]
FLOATING_OHM = 1e9  # rsup above this leaves vdd floating

# SETTLING
# Every peak is read again over the cycles that end SETTLE_GAP earlier. The means of Q1's
# base, the mirror node and vdd over the last SETTLE_GAP (104 cycles) and the one before may
# differ by at most SETTLE_MEAN_V, so that a node whose time constant is as long as the
# mirror node's (200 kohm and 14 pF, 3 us) has under 15 mV to go. Means over 10 cycles
# wander by about 0.5 mV at 0 dBm, and peaks by up to 1 mV with where the time steps fall.
SETTLE_MEAN_V = 1e-4
SETTLE_PEAK_V = 2e-3
SLOW_NODES = ["base", "mirror", "vdd"]

# The twins' means against the metered currents; the pad's also holds Cdc's charging
TWIN_ABS_A = 5e-6
TWIN_REL = 0.02


def step_file(folder, level):
    return Path(folder) / f"tone_{level}dbm.txt"


def case_of(path, data):
    supply = data["supply"]
    if np.ptp(supply) > 0:
        raise errors.InputError(f"{path}: rsup changes during the step")
    return "float" if supply[0] > FLOATING_OHM else "off"


def window(data, end, length=post_tone_sweep.CYCLES / post_tone_sweep.FREQUENCY):
    """Each column over the length of time that ends at end."""
    inside = (data["time"] >= end - length) & (data["time"] <= end)
    return {name: values[inside] for name, values in data.items()}


def mean(cycles, name):
    return measure.window_mean(cycles["time"], cycles[name], cycles["time"][-1] - cycles["time"][0])


def figures(cycles):
    """Peaks and means over one window."""
    q2_vbe_rev = np.maximum(cycles["mid"] - cycles["cbase"], cycles["mid"] - cycles["gq2"])
    return {
        "q1_vbe_rev_v": float(np.max(cycles["emit"] - cycles["base"])),
        "q1_vce_v": float(np.max(cycles["mid"] - cycles["emit"])),
        "q2_vce_v": float(np.max(cycles["coll"] - cycles["mid"])),
        "q2_vbe_rev_v": float(np.max(q2_vbe_rev)),
        "vdd_max_v": float(np.max(cycles["vdd"])),
        "pad_max_v": float(np.max(cycles["pad"])),
        "pad_min_v": float(np.min(cycles["pad"])),
        "dvdd_peak_ma": float(np.max(cycles["dvdd"])) * 1e3,
        "dvdd_mean_ma": mean(cycles, "dvdd") * 1e3,
        "dvss_peak_ma": float(np.max(cycles["dvss"])) * 1e3,
        "dvss_mean_ma": mean(cycles, "dvss") * 1e3,
    }


def check_twins(path, cycles):
    dvdd, dvss = mean(cycles, "dvdd"), mean(cycles, "dvss")
    pairs = [("diodevdd", dvdd, mean(cycles, "rail")), ("diodevdd less diodevss", dvdd - dvss, mean(cycles, "into_pad"))]
    for name, twin, metered in pairs:
        if abs(twin - metered) > TWIN_ABS_A + TWIN_REL * abs(metered):
            raise errors.InputError(f"{path}: the twins give a mean of {twin * 1e3:.4g} mA for {name}, the meters {metered * 1e3:.4g} mA")


def step(folder, level):
    path = step_file(folder, level)
    data = wrdata.read(path, names=NAMES)
    time = data["time"]
    case = case_of(path, data)

    # DRIVE
    emf = post_tone_sweep.fundamental(time, data["source"], 1)
    drive = float(measure.peak_to_dbm(emf / 2, post_tone_sweep.RESISTANCE))
    if abs(drive - level) > post_tone_sweep.DRIVE_TOLERANCE_DB:
        raise errors.InputError(f"{path}: the source gives {drive:.3f} dBm, not {level} dBm")

    # LAST CYCLES AND THOSE BEFORE
    gap = post_tone_sweep.SETTLE_GAP
    if time[-1] - 2 * gap < time[0] - 1e-12:
        raise errors.InputError(f"{path}: the record is too short for the settling check")
    last, earlier = window(data, time[-1]), window(data, time[-1] - gap)
    check_twins(path, last)
    result, before = figures(last), figures(earlier)

    # SETTLED
    # drift_mv is the largest move of a slow node's mean, so an unsettled step says how far off it is
    halves = window(data, time[-1], gap), window(data, time[-1] - gap, gap)
    drift = max(abs(mean(halves[0], name) - mean(halves[1], name)) for name in SLOW_NODES)
    peaks = max(abs(result[name] - before[name]) for name in ("q1_vbe_rev_v", "q1_vce_v", "q2_vce_v", "q2_vbe_rev_v"))
    result["drift_mv"] = drift * 1e3
    result["settled"] = float(drift <= SETTLE_MEAN_V and peaks <= SETTLE_PEAK_V)
    return case, result


def tag(level):
    return ("m%d" if level < 0 else "p%d") % abs(level)


def sweep(folder):
    cases = set()
    lines = []
    for level in LEVELS_DBM:
        case, result = step(folder, level)
        cases.add(case)
        lines += [(f"{case}_{tag(level)}_{name}", result[name]) for name in COLUMNS]
    if len(cases) != 1:
        raise errors.InputError(f"{folder}: steps of both the floating and the grounded supply")
    return lines


def main():
    post.print_figures(sweep(post.run_folder()), "%.6g")


if __name__ == "__main__":
    post.run(main)
