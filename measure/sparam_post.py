"""S-parameter figures of the sparam bench."""

import numpy as np

from . import twoport
from .benchfiles import report, run, run_folder
from .touchstone import read_twoport

CENTER = 2.44e9
BAND = (2.400e9, 2.4835e9)
BAND_POINTS = 85
FILE_NAME = "cahow_lna.s2p"


def band_frequencies(frequency, band=BAND):
    """A fine grid over the band, its edges included, merged with the file's points inside it."""
    inside = frequency[(frequency > band[0]) & (frequency < band[1])]
    return np.union1d(np.linspace(band[0], band[1], BAND_POINTS), inside)


def figures(data):
    """Return the sparam figures of a TwoPort as a dict."""
    band = data.s_at(band_frequencies(data.frequency))
    center = data.s_at(CENTER)
    return {
        "s21_db": float(twoport.db(abs(center[1, 0]) ** 2)),
        "s11_db": float(twoport.db(np.max(abs(band[:, 0, 0])) ** 2)),
        "s22_db": float(twoport.db(np.max(abs(band[:, 1, 1])) ** 2)),
        "k_min": float(np.min(twoport.rollet_k(data.s))),
        "delta_max": float(np.max(abs(twoport.delta(data.s)))),
        "mu_min": float(np.min(twoport.mu(data.s))),
        "gmax_db": float(twoport.db(twoport.max_gain(center))),
        "u": float(twoport.unilateral_figure_of_merit(center)),
    }


def main():
    report(figures(read_twoport(run_folder() / FILE_NAME)))


if __name__ == "__main__":
    run(main, "sparam_post")
