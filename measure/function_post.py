"""Transient gain and wake-up time of the function bench."""

import numpy as np

from .benchfiles import read_setup, read_wave, report, run, run_folder
from .errors import MeasurementError
from .largesignal import available_power_dbm, dbm_from_peak
from .spectrum import sliding_amplitude, tone

# Sliding amplitude window, in whole RF periods, stepped by one period
WINDOW_PERIODS = 4
SETTLED_DB = 1.0


def figures(folder):
    """Return gain_db, pin_dbm and pout_dbm from the function bench's files in folder."""
    setup = read_setup(folder / "function_setup.txt",
                       ("frequency", "start", "stop", "rsource", "rload"))
    _, (time, output, source) = read_wave(folder / "function_wave.txt", 3)
    window = (setup["frequency"], setup["start"], setup["stop"])
    pin = available_power_dbm(abs(tone(time, source, *window)), setup["rsource"])
    pout = dbm_from_peak(abs(tone(time, output, *window)), setup["rload"])
    return {"gain_db": float(pout - pin), "pin_dbm": float(pin), "pout_dbm": float(pout)}


def wake_time_ns(time, output, frequency, enable, start, stop):
    """Time in ns from EN at half of VCC until the output tone stays within 1 dB of its level in
    [start, stop], up to stop.

    The answer is the start of the first window from which every later window is within 1 dB,
    so it falls on a grid of one RF period (410 ps at 2.44 GHz) through the EN time. A window
    that straddles a small last step can pass before the step ends, so such a step reads up to
    four periods early.
    """
    if not 0 <= enable < start < stop:
        raise MeasurementError(
            f"EN must rise before the measurement window: enable {enable:g} s, "
            f"window {start:g} to {stop:g} s")
    reference = abs(tone(time, output, frequency, start, stop))
    if reference <= 0:
        raise MeasurementError("the output carries no tone in the measurement window")

    starts, amplitude = sliding_amplitude(time, output, frequency, enable, stop,
                                         WINDOW_PERIODS)
    with np.errstate(divide="ignore"):
        error_db = np.abs(20 * np.log10(amplitude / reference))
    outside = np.nonzero(~(error_db <= SETTLED_DB))[0]
    if len(outside) and outside[-1] == len(starts) - 1:
        raise MeasurementError(
            f"the output tone is {error_db[-1]:.2f} dB off its level at the window's end")
    if not len(outside):
        raise MeasurementError(
            f"the output tone is within {SETTLED_DB:g} dB from the first window at "
            f"{starts[0]:g} s on, so no wake from EN at {enable:g} s shows")
    settled = starts[outside[-1] + 1]
    if settled < enable:
        raise MeasurementError(
            f"the output tone settles at {settled:g} s, before EN rises at {enable:g} s")
    return float((settled - enable) * 1e9)


def wake_figures(folder):
    """Return wake_time_ns from the function bench's files in folder."""
    setup = read_setup(folder / "function_setup.txt",
                       ("frequency", "start", "stop", "enable"))
    _, (time, output, _) = read_wave(folder / "function_wave.txt", 3)
    return {"wake_time_ns": wake_time_ns(time, output, setup["frequency"], setup["enable"],
                                         setup["start"], setup["stop"])}


def main():
    folder = run_folder()
    report(figures(folder) | wake_figures(folder))


if __name__ == "__main__":
    run(main, "function_post")
