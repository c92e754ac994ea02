import os

import numpy as np

from ovafront import post, stability, touchstone, worst

BAND = (5.1e9, 5.3e9)
STABILITY_BAND = (0.1e9, 15e9)


def figures(path):
    network = touchstone.read(path)
    freq = network.f
    s = network.s

    # IN BAND
    s21_db = 20 * np.log10(np.abs(s[:, 1, 0]))
    s11_db = 20 * np.log10(np.abs(s[:, 0, 0]))
    s22_db = 20 * np.log10(np.abs(s[:, 1, 1]))

    # STABILITY
    k = stability.rollett_k(s)
    delta = stability.delta_mag(s)

    return [
        ("s21_min_db", worst.band_worst(freq, s21_db, *BAND, "min")[1]),
        ("s11_max_db", worst.band_worst(freq, s11_db, *BAND, "max")[1]),
        ("s22_max_db", worst.band_worst(freq, s22_db, *BAND, "max")[1]),
        ("k_min", worst.band_worst(freq, k, *STABILITY_BAND, "min")[1]),
        ("delta_max", worst.band_worst(freq, delta, *STABILITY_BAND, "max")[1]),
    ]


def main():
    post.print_figures(figures(os.path.join(post.run_folder(), "sp.s2p")))


if __name__ == "__main__":
    post.run(main)
