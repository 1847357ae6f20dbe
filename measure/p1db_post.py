"""Input 1 dB compression point of the p1db bench."""

import numpy as np

from .benchfiles import read_setup, read_wave, report, run, run_folder
from .errors import MeasurementError
from .largesignal import available_power_dbm, dbm_from_peak, input_p1db_dbm, small_signal_gain_db
from .spectrum import tone

# Largest difference between a level's measured source power and its setup value
LEVEL_TOLERANCE_DB = 0.2


def measure_levels(folder):
    """Return pin, pout (dBm) and collector peak (V) of each level, in time order."""
    setup = read_setup(folder / "p1db_setup.txt",
                       ("frequency", "rsource", "rload", "start", "dwell", "settle"), ("levels",))
    _, (time, output, source, collector) = read_wave(folder / "p1db_wave.txt", 4)
    if not 0 <= setup["settle"] < setup["dwell"]:
        raise MeasurementError(
            f"settle {setup['settle']:g} s must lie in [0, dwell {setup['dwell']:g} s)")

    pin, pout, peak = [], [], []
    for index, level_dbm in enumerate(setup["levels"]):
        stop = setup["start"] + (index + 1) * setup["dwell"]
        start = stop - setup["dwell"] + setup["settle"]
        source_power = available_power_dbm(
            abs(tone(time, source, setup["frequency"], start, stop)), setup["rsource"])
        if abs(source_power - level_dbm) > LEVEL_TOLERANCE_DB:
            raise MeasurementError(
                f"level {index} measures {source_power:.2f} dBm at the source, "
                f"the setup says {level_dbm:.2f} dBm")
        pin.append(source_power)
        pout.append(dbm_from_peak(abs(tone(time, output, setup["frequency"], start, stop)),
                                  setup["rload"]))
        window = (time >= start) & (time <= stop)
        peak.append(float(np.max(collector[window])))
    return np.array(pin), np.array(pout), np.array(peak)


def figures(folder):
    """Return ip1db_dbm, op1db_dbm, gain_small_db and vc_peak_v from the p1db bench's files."""
    pin, pout, peak = measure_levels(folder)

    # Sort by level, so that a bench may step its levels either way.
    order = np.argsort(pin)
    pin, pout, peak = pin[order], pout[order], peak[order]

    gain_small = small_signal_gain_db(pin, pout)
    ip1db = input_p1db_dbm(pin, pout)
    return {
        "ip1db_dbm": ip1db,
        "op1db_dbm": ip1db + gain_small - 1.0,
        "gain_small_db": gain_small,
        "vc_peak_v": float(np.interp(ip1db, pin, peak)),
    }


def main():
    report(figures(run_folder()))


if __name__ == "__main__":
    run(main, "p1db_post")
