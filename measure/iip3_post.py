"""Two-tone IIP3 of the iip3 bench, fitted over stepped levels."""

import math

import numpy as np

from .benchfiles import (LEVEL_TOLERANCE_DB, read_setup, read_wave, report, run, run_folder,
                         stepped_windows)
from .errors import MeasurementError
from .largesignal import available_power_dbm, dbm_from_peak, iip3_dbm, intercept_fit
from .spectrum import tone

# Tone frequencies are rounded to this grid (Hz) to find the common period
FREQUENCY_GRID = 1e3


def common_window(f1, f2, start, stop):
    """Shorten [start, stop] to whole periods of both tones, so no tone leaks into a product's bin."""
    step = math.gcd(round(f1 / FREQUENCY_GRID), round(f2 / FREQUENCY_GRID)) * FREQUENCY_GRID
    periods = int(np.floor((stop - start) * step * (1 + 1e-6)))
    if periods < 1:
        raise MeasurementError(
            f"window [{start:g}, {stop:g}] s is shorter than the common period {1 / step:g} s")
    return start, start + periods / step


def level_name(level_dbm):
    """Name part for a level, m44 for -44 dBm and m41p5 for -41.5 dBm."""
    text = f"{abs(level_dbm):g}".replace(".", "p")
    return f"m{text}" if level_dbm < 0 else text


def measure_levels(folder):
    """Return the setup levels and, per level, pin, fundamental and IM3 output (dBm per tone)."""
    setup = read_setup(folder / "iip3_setup.txt",
                       ("f1", "f2", "start", "dwell", "settle", "rsource", "rload"), ("levels",))
    _, (time, output, source) = read_wave(folder / "iip3_wave.txt", 3)
    low, high = sorted((setup["f1"], setup["f2"]))
    if not 0 < low < high:
        raise MeasurementError(
            f"tones {setup['f1']:g} and {setup['f2']:g} Hz must differ and be positive")
    levels = setup["levels"]
    if len(levels) < 3 or np.any(np.diff(levels) <= 0):
        raise MeasurementError(f"levels must be three or more and increase, got {levels} dBm")

    pin, fund, im3 = [], [], []
    for index, (level_dbm, start, stop) in enumerate(stepped_windows(setup)):
        # measure the end of each dwell, after the bias has settled from the step
        window = common_window(low, high, start, stop)

        # check both tones against the setup
        tones = []
        for frequency in (low, high):
            power = available_power_dbm(abs(tone(time, source, frequency, *window)),
                                        setup["rsource"])
            if abs(power - level_dbm) > LEVEL_TOLERANCE_DB:
                raise MeasurementError(
                    f"level {index}: tone at {frequency:g} Hz measures {power:.2f} dBm at the "
                    f"source, the setup says {level_dbm:.2f} dBm")
            tones.append(power)
        pin.append(np.mean(tones))

        # average the two tones and the two products in dB
        out = [dbm_from_peak(abs(tone(time, output, frequency, *window)), setup["rload"])
               for frequency in (low, high, 2 * low - high, 2 * high - low)]
        fund.append(np.mean(out[:2]))
        im3.append(np.mean(out[2:]))
    return levels, np.array(pin), np.array(fund), np.array(im3)


def figures(folder):
    """Return the fitted slopes and intercept, and each level's IIP3, fundamental and IM3."""
    levels, pin, fund, im3 = measure_levels(folder)
    fund_slope, im3_slope, intercept = intercept_fit(pin, fund, im3)
    result = {"im3_slope": im3_slope, "fund_slope": fund_slope, "iip3_dbm": intercept}
    for level_dbm, power, fundamental, product in zip(levels, pin, fund, im3):
        name = level_name(level_dbm)
        result[f"iip3_{name}_dbm"] = float(iip3_dbm(power, fundamental, product))
        result[f"p_fund_{name}_dbm"] = float(fundamental)
        result[f"p_im3_{name}_dbm"] = float(product)
    return result


def main():
    report(figures(run_folder()))


if __name__ == "__main__":
    run(main, "iip3_post")
