import os

import numpy as np

from ovafront import errors, post, worst, wrdata


def gain_db(path, name):
    data = wrdata.read(path, names=["frequency", name], complex_vectors=True)
    magnitude = np.abs(data[name])
    if np.any(magnitude <= 0):
        raise errors.InputError("%s: %s is zero at some frequency" % (path, name))
    return data["frequency"].real, 20 * np.log10(magnitude)


def figures(folder):
    frequency, s21_db = gain_db(os.path.join(folder, "inband.txt"), "s21")
    _, s21_min = worst.band_worst(frequency, s21_db, 5.1e9, 5.3e9, "min")

    frequency, supply_db = gain_db(os.path.join(folder, "supply.txt"), "supply_gain")
    peak, supply_max = worst.band_worst(frequency, supply_db, 10e6, 1e9, "max")

    return {
        "psrr_min_db": s21_min - supply_max,
        "s21_inband_min_db": s21_min,
        "supply_gain_max_db": supply_max,
        "supply_gain_peak_mhz": peak / 1e6,
    }


def main():
    results = figures(post.run_folder())
    names = ("psrr_min_db", "s21_inband_min_db", "supply_gain_max_db", "supply_gain_peak_mhz")
    post.print_figures((name, results[name]) for name in names)


if __name__ == "__main__":
    post.run(main)
