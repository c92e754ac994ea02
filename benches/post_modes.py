import os

import numpy as np

from ovafront import errors, measure, post, wrdata

FREQUENCY = 5.2e9
CYCLES = 5  # a window of the envelope
EDGE = 50e-9  # en, gain and the reference change here, with 1 ns edges
RUN_LENGTH = 300e-9
FINAL_WINDOW = 50e-9
STEADY_WINDOW = 20e-9
BAND_DB = 1.0
STEADY_DB = 0.2  # a run's final gain against the same mode's steady gain in another run
OFF_UA = 10.0
EMF_TO_AVAILABLE_DB = 20 * np.log10(2)  # output over half the EMF into a matched 50 ohm
LOGIC_HIGH, LOGIC_LOW = 1.0, 0.2  # V at the pins, before the edge and 10 ns after it

# run: (file number, en before, en after, gain before, gain after), high as True
CHANGES = {
    "on": (1, False, True, True, True),
    "down": (2, True, True, True, False),
    "up": (3, True, True, False, True),
    "off": (4, True, False, True, True),
}
MOS_NODES = ["vdd", "en", "gain", "iref", "cbase", "mid", "gq2", "gdump", "en_b", "en_v", "hg", "lg", "hg_b", "lg_b",
             "hgn", "lgn", "pull1", "pull2", "hold1", "hold2", "bleed"]
VECTORS = ["time", "source", "output", "core", "reference", "en", "gain", "vdd", "emit", "coll", "vtank", "iref",
           "base", "cbase", "mid", "gq2", "gdump", "bref", "eref"] + MOS_NODES[8:]


def load(folder, change):
    run = wrdata.read(os.path.join(folder, "modes_%d.txt" % CHANGES[change][0]), names=VECTORS)
    t = run["time"]
    if t[-1] < RUN_LENGTH * (1 - 1e-9):
        raise errors.InputError("run %s stopped at %.4g ns, short of %g ns" % (change, t[-1] * 1e9, RUN_LENGTH * 1e9))
    before, after = t < EDGE, t > EDGE + 10e-9
    for pin, levels in (("en", CHANGES[change][1:3]), ("gain", CHANGES[change][3:])):
        for part, high in zip((before, after), levels):
            wave = run[pin][part]
            if (high and np.min(wave) < LOGIC_HIGH) or (not high and np.max(wave) > LOGIC_LOW):
                raise errors.InputError("run %s: %s is not %s %s the edge" % (change, pin, "high" if high else "low",
                                                                           "before" if part is before else "after"))
    return run


def stress(run):
    """Highest Vce and reverse Vbe of every HBT, and the widest spread of the MOS nodes, gnd included."""
    vce = [run["mid"] - run["emit"], run["coll"] - run["mid"], run["vtank"] - run["mid"], run["iref"] - run["eref"]]
    reverse = [run["emit"] - run["base"], run["mid"] - run["cbase"], run["mid"] - run["gq2"], run["mid"] - run["gdump"],
               run["eref"] - run["bref"]]
    nodes = np.vstack([run[name] for name in MOS_NODES] + [np.zeros_like(run["time"])])
    spread = np.max(nodes, axis=0) - np.min(nodes, axis=0)
    return max(np.max(wave) for wave in vce), max(np.max(wave) for wave in reverse), float(np.max(spread))


def gain_change(run):
    return measure.gain_settle(run["time"], run["source"], run["output"], FREQUENCY, CYCLES, EDGE, BAND_DB, FINAL_WINDOW)


def steady(run):
    """Transducer gain of the tone before the edge, from the source's EMF."""
    return EMF_TO_AVAILABLE_DB + measure.gain_before(run["time"], run["source"], run["output"], FREQUENCY, CYCLES, EDGE, STEADY_WINDOW)


def check_final(change, final, mode, steady_db):
    if abs(final - steady_db) > STEADY_DB:
        raise errors.InputError("run %s ends at %.3f dB, %s gain holds %.3f dB: the run is too short to settle"
                                % (change, final, mode, steady_db))


def figures(folder):
    runs = {change: load(folder, change) for change in CHANGES}

    # GAIN AFTER EACH CHANGE
    on_us, on_final = gain_change(runs["on"])
    down_us, down_final = gain_change(runs["down"])
    up_us, up_final = gain_change(runs["up"])
    high_db, low_db = steady(runs["down"]), steady(runs["up"])
    check_final("on", on_final + EMF_TO_AVAILABLE_DB, "high", high_db)
    check_final("down", down_final + EMF_TO_AVAILABLE_DB, "low", low_db)
    check_final("up", up_final + EMF_TO_AVAILABLE_DB, "high", high_db)

    # SUPPLY CURRENT AFTER TURN-OFF
    off = runs["off"]
    ends, means = measure.window_means(off["time"], off["core"], CYCLES / FREQUENCY, float(off["time"][0]), float(off["time"][-1]))
    off_us = measure.settled_after(ends, means * 1e6 < OFF_UA, EDGE)
    off_ua = measure.window_mean(off["time"], off["core"], FINAL_WINDOW) * 1e6

    # STRESS IN EVERY MODE AND CHANGE
    peaks = np.array([stress(run) for run in runs.values()])
    return [
        ("turn_on_us", on_us * 1e6),
        ("gain_down_us", down_us * 1e6),
        ("gain_up_us", up_us * 1e6),
        ("gain_change_us", max(down_us, up_us) * 1e6),
        ("turn_off_us", off_us * 1e6),
        ("off_ua", off_ua),
        ("high_gain_db", high_db),
        ("low_gain_db", low_db),
        ("vce_max_v", peaks[:, 0].max()),
        ("vbe_reverse_max_v", peaks[:, 1].max()),
        ("mos_spread_max_v", peaks[:, 2].max()),
    ]


def main():
    post.print_figures(figures(post.run_folder()), "%.6g")


if __name__ == "__main__":
    post.run(main)
