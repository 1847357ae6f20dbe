"""Large-signal figures from tone amplitudes."""

import numpy as np

from .errors import MeasurementError


def dbm_from_peak(v_peak, resistance=50.0):
    """Power in dBm of a sine of peak amplitude v_peak across a resistance."""
    power = np.abs(np.asarray(v_peak, dtype=float)) ** 2 / (2 * resistance)
    if np.any(power <= 0) or resistance <= 0:
        raise MeasurementError(f"no power from amplitude {v_peak} V into {resistance} ohm")
    return (10 * np.log10(power / 1e-3))[()]


def available_power_dbm(vsource_peak, rsource=50.0):
    """Available power in dBm of a source of open-circuit peak amplitude V, P = V^2 / (8 R)."""
    return dbm_from_peak(vsource_peak, 4 * rsource)


def transducer_gain_db(vout_peak, vsource_peak, rload=50.0, rsource=50.0):
    """Transducer gain in dB: load power over the source's available power."""
    return dbm_from_peak(vout_peak, rload) - available_power_dbm(vsource_peak, rsource)


def _levels(pin_dbm, pout_dbm):
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.ndim != 1 or pin.shape != pout.shape or len(pin) < 3:
        raise MeasurementError("need three or more input and output levels of matching length")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise MeasurementError("input or output levels are not finite")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError(f"input levels must increase, got {pin.tolist()} dBm")
    return pin, pout


def small_signal_gain_db(pin_dbm, pout_dbm):
    """Gain in dB extrapolated to zero input power through the two lowest levels.

    The gain is taken as linear in input power there, as a cubic term makes it, so that
    the lowest level's own compression does not shift the 1 dB point.
    """
    pin, pout = _levels(pin_dbm, pout_dbm)
    gain = pout - pin
    power = 10 ** (pin[:2] / 10)
    slope = (gain[1] - gain[0]) / (power[1] - power[0])
    return float(gain[0] - slope * power[0])


def input_p1db_dbm(pin_dbm, pout_dbm):
    """Input power in dBm where the gain has fallen 1 dB below the small-signal gain.

    Levels must increase; the first crossing is interpolated linearly in dB.
    """
    pin, pout = _levels(pin_dbm, pout_dbm)
    compression = small_signal_gain_db(pin, pout) - (pout - pin)
    above = np.nonzero(compression >= 1.0)[0]
    if len(above) == 0:
        raise MeasurementError(
            f"gain never compresses by 1 dB (at most {compression.max():.3f} dB up to {pin[-1]:g} dBm)")
    index = above[0]
    if index == 0:
        raise MeasurementError("the lowest level is already compressed by 1 dB")
    fraction = (1.0 - compression[index - 1]) / (compression[index] - compression[index - 1])
    return float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))


def iip3_dbm(pin_dbm, p_fund_dbm, p_im3_dbm):
    """Input third-order intercept in dBm, Pin + (Pfund - Pim3) / 2, all per tone."""
    values = [np.asarray(v, dtype=float) for v in (pin_dbm, p_fund_dbm, p_im3_dbm)]
    if not all(np.all(np.isfinite(v)) for v in values):
        raise MeasurementError("iip3 needs finite input, fundamental and product powers")
    pin, fund, im3 = values
    if np.any(im3 >= fund):
        raise MeasurementError(
            f"third-order product {p_im3_dbm} dBm is not below the fundamental {p_fund_dbm} dBm")
    return (pin + (fund - im3) / 2)[()]


def intercept_fit(pin_dbm, p_fund_dbm, p_im3_dbm):
    """Fit straight lines in dB to the fundamental and third-order product against input power.

    Returns (fund_slope, im3_slope, iip3_dbm): the least-squares slopes in dB/dB and the input
    power where the two lines meet. All powers are per tone, and the levels must increase.
    """
    pin, fund = _levels(pin_dbm, p_fund_dbm)
    _, im3 = _levels(pin, p_im3_dbm)
    if np.any(im3 >= fund):
        raise MeasurementError(
            f"third-order products {im3.tolist()} dBm are not all below the fundamental "
            f"{fund.tolist()} dBm")
    fund_slope, fund_offset = np.polyfit(pin, fund, 1)
    im3_slope, im3_offset = np.polyfit(pin, im3, 1)
    if not im3_slope > fund_slope:
        raise MeasurementError(
            f"third-order product rises {im3_slope:.3f} dB/dB, no faster than the fundamental "
            f"{fund_slope:.3f} dB/dB, so the lines do not meet above the levels")
    return (float(fund_slope), float(im3_slope),
            float((fund_offset - im3_offset) / (im3_slope - fund_slope)))
