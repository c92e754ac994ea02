import os
import sys

import numpy as np

from ovafront import errors, stability, touchstone, worst


def main():
    network = touchstone.read(os.path.join(os.environ["SIGNOFF_DIR"], "sp.s2p"))
    freq = network.f
    s = network.s

    # IN BAND
    s21_db = 20 * np.log10(abs(s[:, 1, 0]))
    s11_db = 20 * np.log10(abs(s[:, 0, 0]))
    s22_db = 20 * np.log10(abs(s[:, 1, 1]))
    print("s21_min_db = %.4f" % worst.band_worst(freq, s21_db, 5.1e9, 5.3e9, "min")[1])
    print("s11_max_db = %.4f" % worst.band_worst(freq, s11_db, 5.1e9, 5.3e9, "max")[1])
    print("s22_max_db = %.4f" % worst.band_worst(freq, s22_db, 5.1e9, 5.3e9, "max")[1])

    # STABILITY
    k = stability.rollett_k(s)
    delta = stability.delta_mag(s)
    print("k_min = %.4f" % worst.band_worst(freq, k, 0.1e9, 15e9, "min")[1])
    print("delta_max = %.4f" % worst.band_worst(freq, delta, 0.1e9, 15e9, "max")[1])


if __name__ == "__main__":
    try:
        main()
    except errors.InputError as error:
        sys.exit("error: %s" % error)
