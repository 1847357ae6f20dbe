"""Input 1 dB compression point of the p1db bench."""

import numpy as np

from .benchfiles import (LEVEL_TOLERANCE_DB, read_setup, read_wave, report, run, run_folder,
                         stepped_windows)
from .errors import MeasurementError
from .largesignal import available_power_dbm, dbm_from_peak, input_p1db_dbm, small_signal_gain_db
from .spectrum import tone


# vce_max of npn13G2 in the kit's model card
COLLECTOR_LIMIT_V = 1.6


def measure_levels(folder):
    """Return pin, pout (dBm), collector peak and collector mean (V) of each level, in time order."""
    setup = read_setup(folder / "p1db_setup.txt",
                       ("frequency", "rsource", "rload", "start", "dwell", "settle"), ("levels",))
    _, (time, output, source, collector) = read_wave(folder / "p1db_wave.txt", 4)
    pin, pout, peak, mean = [], [], [], []
    for index, (level_dbm, start, stop) in enumerate(stepped_windows(setup)):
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
        mean.append(float(np.mean(collector[window])))
    return np.array(pin), np.array(pout), np.array(peak), np.array(mean)


def collector_limit_dbm(pin_dbm, peak_v, mean_v, limit=COLLECTOR_LIMIT_V):
    """Largest input power (dBm) at which the collector peak stays at or below limit.

    Each level's swing above its mean is compared with its headroom, limit less the mean, in
    dB. Below compression the swing grows 1 dB per dB of input, so the first crossing of
    swing and headroom is interpolated linearly in dB between the two levels around it, which
    holds across the wide steps at the low levels. Levels may come in any order.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    peak = np.asarray(peak_v, dtype=float)
    mean = np.asarray(mean_v, dtype=float)
    if pin.ndim != 1 or pin.shape != peak.shape or pin.shape != mean.shape or len(pin) < 2:
        raise MeasurementError("need two or more input levels, collector peaks and means of matching length")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(peak)) and np.all(np.isfinite(mean))):
        raise MeasurementError("input levels or collector peaks or means are not finite")
    order = np.argsort(pin)
    pin, peak, mean = pin[order], peak[order], mean[order]
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError(f"input levels repeat: {pin.tolist()} dBm")
    if np.any(peak <= mean):
        raise MeasurementError("a collector peak does not lie above its mean")

    above = np.nonzero(peak > limit)[0]
    if len(above) == 0:
        raise MeasurementError(
            f"the collector peak stays at or below {limit:g} V up to the highest level, "
            f"{pin[-1]:g} dBm ({peak[-1]:.3f} V), so its limit lies above the stepped levels")
    index = above[0]
    if index == 0:
        raise MeasurementError(
            f"the collector peak already exceeds {limit:g} V at the lowest level, "
            f"{pin[0]:g} dBm ({peak[0]:.3f} V)")
    if np.any(mean[index - 1:index + 1] >= limit):
        raise MeasurementError(f"the collector's mean reaches {limit:g} V")

    # swing over headroom in dB, zero at the limit
    excess = 20 * np.log10((peak[index - 1:index + 1] - mean[index - 1:index + 1])
                           / (limit - mean[index - 1:index + 1]))
    fraction = -excess[0] / (excess[1] - excess[0])
    return float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))


def figures(folder):
    """Return ip1db_dbm, op1db_dbm, gain_small_db, vc_peak_v and pin_vc_limit_dbm from the p1db
    bench's files."""
    pin, pout, peak, mean = measure_levels(folder)

    # Sort by level, so that a bench may step its levels either way.
    order = np.argsort(pin)
    pin, pout, peak, mean = pin[order], pout[order], peak[order], mean[order]

    gain_small = small_signal_gain_db(pin, pout)
    ip1db = input_p1db_dbm(pin, pout)
    return {
        "ip1db_dbm": ip1db,
        "op1db_dbm": ip1db + gain_small - 1.0,
        "gain_small_db": gain_small,
        "vc_peak_v": float(np.interp(ip1db, pin, peak)),
        "pin_vc_limit_dbm": collector_limit_dbm(pin, peak, mean),
    }


def main():
    report(figures(run_folder()))


if __name__ == "__main__":
    run(main, "p1db_post")
