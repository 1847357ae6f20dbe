"""Two-tone IIP3 of the iip3 bench."""

import math

import numpy as np

from .benchfiles import read_setup, read_wave, report, run, run_folder
from .errors import MeasurementError
from .largesignal import available_power_dbm, dbm_from_peak, iip3_dbm
from .spectrum import tone

# Tone frequencies are rounded to this grid (Hz) to find the common period
FREQUENCY_GRID = 1e3
LEVEL_TOLERANCE_DB = 0.2


def common_window(f1, f2, start, stop):
    """Shorten [start, stop] to whole periods of both tones, so no tone leaks into a product's bin."""
    step = math.gcd(round(f1 / FREQUENCY_GRID), round(f2 / FREQUENCY_GRID)) * FREQUENCY_GRID
    periods = int(np.floor((stop - start) * step * (1 + 1e-6)))
    if periods < 1:
        raise MeasurementError(
            f"window [{start:g}, {stop:g}] s is shorter than the common period {1 / step:g} s")
    return start, start + periods / step


def figures(folder):
    """Return iip3_dbm, p_fund_dbm and p_im3_dbm from the iip3 bench's files."""
    setup = read_setup(folder / "iip3_setup.txt",
                       ("f1", "f2", "start", "stop", "rsource", "rload", "pin_dbm"))
    _, (time, output, source) = read_wave(folder / "iip3_wave.txt", 3)
    low, high = sorted((setup["f1"], setup["f2"]))
    if not 0 < low < high:
        raise MeasurementError(
            f"tones {setup['f1']:g} and {setup['f2']:g} Hz must differ and be positive")
    window = common_window(low, high, setup["start"], setup["stop"])

    def output_dbm(frequency):
        return dbm_from_peak(abs(tone(time, output, frequency, *window)), setup["rload"])

    pin = []
    for frequency in (low, high):
        power = available_power_dbm(abs(tone(time, source, frequency, *window)), setup["rsource"])
        if abs(power - setup["pin_dbm"]) > LEVEL_TOLERANCE_DB:
            raise MeasurementError(
                f"tone at {frequency:g} Hz measures {power:.2f} dBm at the source, "
                f"the setup says {setup['pin_dbm']:.2f} dBm")
        pin.append(power)

    pin_dbm = float(np.mean(pin))
    fund_dbm = float(np.mean([output_dbm(low), output_dbm(high)]))
    im3_dbm = float(np.mean([output_dbm(2 * low - high), output_dbm(2 * high - low)]))
    return {"iip3_dbm": float(iip3_dbm(pin_dbm, fund_dbm, im3_dbm)),
            "p_fund_dbm": fund_dbm, "p_im3_dbm": im3_dbm}


def main():
    report(figures(run_folder()))


if __name__ == "__main__":
    run(main, "iip3_post")
