"""Tone amplitude from a non-uniformly sampled transient."""

import numpy as np
from scipy.interpolate import CubicSpline

from .errors import MeasurementError

# Fractional slack when counting whole periods, so a window of exactly N periods keeps all N.
PERIOD_SLACK = 1e-6


def tone(time, value, frequency, start, stop):
    """Peak complex amplitude A of one tone, value = Re(A exp(j 2 pi f t)), with t from time zero.

    The samples are resampled onto a uniform grid by a cubic spline, and one DFT bin is taken
    over the largest whole number of periods that fits in [start, stop].
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 4:
        raise MeasurementError("tone needs matching time and value arrays of 4 or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("tone: time or value is not finite")
    if not frequency > 0:
        raise MeasurementError(f"tone: frequency must be positive, got {frequency}")
    if not stop > start:
        raise MeasurementError(f"tone: window [{start}, {stop}] is empty")
    periods = int(np.floor((stop - start) * frequency * (1 + PERIOD_SLACK)))
    if periods < 1:
        raise MeasurementError(
            f"tone: window [{start:g}, {stop:g}] s holds less than one period of {frequency:g} Hz")
    duration = periods / frequency
    slack = PERIOD_SLACK / frequency
    if time[0] > start + slack or time[-1] < start + duration - slack:
        raise MeasurementError(
            f"tone: samples cover {time[0]:g} to {time[-1]:g} s, not the window "
            f"{start:g} to {start + duration:g} s")

    # Drop repeated time points, which ngspice writes at breakpoints.
    keep = np.concatenate((np.diff(time) > 0, [True]))
    time, value = time[keep], value[keep]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("tone: time does not increase")

    # Resample at least as finely as the raw data and 32 points a period.
    inside = np.count_nonzero((time >= start) & (time <= start + duration))
    points = max(inside, 32 * periods)
    grid = start + duration * np.arange(points) / points
    samples = CubicSpline(time, value)(np.clip(grid, time[0], time[-1]))
    return complex(2.0 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * grid)))
