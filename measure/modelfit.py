"""Parameters of the real-number model from the transistors' figures."""

import cmath
import math

import numpy as np

from .errors import MeasurementError

# Reference impedance of the model's waves (peak volts into 50 ohm)
REFERENCE_OHM = 50.0

# Points of the coarse search on c3 * a^2 at the highest fitted level, and golden-section steps
SEARCH_POINTS = 2001
REFINE_STEPS = 80


def amplitude_v(pin_dbm):
    """Peak amplitude of a wave of this power into 50 ohm, P = a^2 / (2 R)."""
    power = 1e-3 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10)
    return np.sqrt(2 * REFERENCE_OHM * power)


def compression_db(amplitude, c3):
    """Gain compression in dB of the cubic law limited at its own saturation.

    Below a_sat = 1 / sqrt(3 c3) the output amplitude is a (1 - c3 a^2); above it the output
    stays at its peak, (2/3) a_sat.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    if c3 < 0 or not math.isfinite(c3):
        raise MeasurementError(f"the cubic coefficient must be finite and not negative, got {c3}")
    if c3 == 0:
        return np.zeros_like(amplitude)[()]
    saturation = 1 / math.sqrt(3 * c3)
    below = amplitude < saturation
    factor = np.where(below, 1 - c3 * amplitude ** 2,
                      (2 / 3) * saturation / np.maximum(amplitude, saturation))
    return (-20 * np.log10(factor))[()]


def model_ip1db_dbm(c3):
    """Input 1 dB point in dBm of the law, from 1 - c3 a^2 = 10^(-1/20)."""
    if not c3 > 0:
        raise MeasurementError(f"a law with c3 = {c3} never compresses")
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) / c3)
    return 10 * math.log10(amplitude ** 2 / (2 * REFERENCE_OHM) / 1e-3)


def fit_c3(pin_dbm, compression):
    """Least-squares c3 over the levels below the first one compressed by 1 dB or more.

    The fit minimises the sum of squared differences in dB between the law's compression and
    the measured compression at those levels. The 1 dB point itself and every level above it
    are left out. Returns c3 and the fit's rms error in dB.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    measured = np.asarray(compression, dtype=float)
    if pin.ndim != 1 or pin.shape != measured.shape:
        raise MeasurementError("fit needs matching input levels and compressions")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(measured))):
        raise MeasurementError("fit: a level or compression is not finite")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError(f"fit: input levels must increase, got {pin.tolist()} dBm")
    crossing = np.nonzero(measured >= 1.0)[0]
    count = crossing[0] if len(crossing) else len(pin)
    if count < 3:
        raise MeasurementError(f"fit needs three or more levels below the 1 dB point, got {count}")
    amplitude = amplitude_v(pin[:count])
    measured = measured[:count]

    def cost(x):
        law = compression_db(amplitude, x / amplitude[-1] ** 2)
        return float(np.sum((law - measured) ** 2))

    # Search c3 a_top^2 from linear to past the top level's saturation (1/3), then refine.
    grid = np.linspace(0.0, 1.0, SEARCH_POINTS)
    costs = [cost(x) for x in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(REFINE_STEPS):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    x = (low + high) / 2
    c3 = x / amplitude[-1] ** 2
    rms = math.sqrt(cost(x) / count)
    return c3, rms


def complex_gain(s21_re, s21_im):
    """Gain in dB and phase in degrees of S21."""
    s21 = complex(s21_re, s21_im)
    if not (math.isfinite(s21.real) and math.isfinite(s21.imag)) or s21 == 0:
        raise MeasurementError(f"S21 {s21} is not a finite, nonzero number")
    return 20 * math.log10(abs(s21)), math.degrees(cmath.phase(s21))


def p1db_error_db(model_pout_dbm, transistor_pout_dbm):
    """Absolute difference in dB between the model's and the transistors' output power."""
    model, transistor = float(model_pout_dbm), float(transistor_pout_dbm)
    if not (math.isfinite(model) and math.isfinite(transistor)):
        raise MeasurementError(f"output powers {model} and {transistor} dBm must be finite")
    return abs(model - transistor)
