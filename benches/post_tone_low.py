import os

import twins
from ovafront import measure, post, wrdata
from post_tone_sweep import fundamental

FREQUENCY = 5.2e9
CYCLES = 10
HARMONICS = 3  # fitted beside the fundamental; the bench steps at 4 ps
NAMES = ["time", "source", "output", "coll", "vtank", "emit", "base", "cbase", "mid", "gq2", "gdump",
         "core", "q2_on", "q2_off", "dump"]

# Twins: (collector, base, emitter) nets that each copies, and the units on them
TWINS = {
    "xq2atwin": (("coll", "cbase", "e2a"), 1),
    "xq2btwin": (("coll", "gq2", "e2b"), 1),
    "xq3twin": (("vtank", "gdump", "e3a"), 1),
}


def figures(path):
    data = wrdata.read(path, names=NAMES)
    time = data["time"]
    window = CYCLES / FREQUENCY
    start = time[-1] - window

    def highest(wave):
        return measure.peak(time, wave, start)

    def mean(wave):
        return measure.window_mean(time, wave, window)

    reverse = {
        "q1": data["emit"] - data["base"],
        "q2_on": data["mid"] - data["cbase"],
        "q2_off": data["mid"] - data["gq2"],
        "dump": data["mid"] - data["gdump"],
    }
    on_ma, dump_ma = mean(data["q2_on"]) * 1e3, mean(data["dump"]) * 1e3
    return [
        ("gain_db", float(measure.db20(2 * fundamental(time, data["output"], HARMONICS) / fundamental(time, data["source"], 1)))),
        ("q2_vce_max_v", highest(data["coll"] - data["mid"])),
        ("dump_vce_max_v", highest(data["vtank"] - data["mid"])),
        ("q1_vce_max_v", highest(data["mid"] - data["emit"])),
        ("vbe_reverse_max_v", max(highest(wave) for wave in reverse.values())),
        ("core_ma", mean(data["core"]) * 1e3),
        ("q2_on_ma", on_ma),
        ("q2_off_ua", mean(data["q2_off"]) * 1e6),
        ("dump_unit_ma", dump_ma),
        ("unit_max_ma", max(on_ma, dump_ma)),
    ]


def main():
    folder = post.run_folder()
    twins.check(folder, TWINS)
    post.print_figures(figures(os.path.join(folder, "tone_low.txt")))


if __name__ == "__main__":
    post.run(main)
