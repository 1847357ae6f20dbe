"""Large-signal figures from tone amplitudes."""

import numpy as np
import pytest

from measure.errors import MeasurementError
from measure.largesignal import (available_power_dbm, dbm_from_peak, iip3_dbm, input_p1db_dbm,
                                 small_signal_gain_db, transducer_gain_db)


def test_power_conversions():
    # 1 V peak into 50 ohm is 10 mW
    assert dbm_from_peak(1.0) == pytest.approx(10.0, abs=1e-12)
    assert dbm_from_peak(1.0, 100.0) == pytest.approx(10 * np.log10(5.0), abs=1e-12)

    # a 2 V open-circuit source behind 50 ohm makes 10 mW available
    assert available_power_dbm(2.0) == pytest.approx(10.0, abs=1e-12)
    assert available_power_dbm(2.0, 25.0) == pytest.approx(10 * np.log10(20.0), abs=1e-12)

    # a matched through line gives 0 dB: the load sees half the open-circuit voltage
    assert transducer_gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert transducer_gain_db(2.0, 1.0) == pytest.approx(12.041, abs=1e-3)
    assert transducer_gain_db(1.0, 1.0, rload=100.0) == pytest.approx(3.0103, abs=1e-4)

    with pytest.raises(MeasurementError):
        dbm_from_peak(0.0)


def cubic_levels(pin_dbm, gain_db=15.0, p1db_dbm=-20.0):
    """Output levels of a memoryless cubic stage whose input 1 dB point is p1db_dbm."""
    shrink = 1 - 10 ** (-1 / 20)
    ratio = 10 ** ((np.asarray(pin_dbm) - p1db_dbm) / 10)
    return pin_dbm + gain_db + 20 * np.log10(1 - shrink * ratio)


def test_input_p1db_of_a_cubic_stage():
    pin = np.arange(-40.0, -14.0, 1.0)
    assert input_p1db_dbm(pin, cubic_levels(pin)) == pytest.approx(-20.0, abs=0.02)
    assert small_signal_gain_db(pin, cubic_levels(pin)) == pytest.approx(15.0, abs=1e-3)


def test_input_p1db_coarse_levels():
    # the lowest level at -30 dBm is compressed by 0.1 dB, which the extrapolation removes
    pin = np.array([-30.0, -26.0, -22.0, -18.0, -14.0])
    assert small_signal_gain_db(pin, cubic_levels(pin)) == pytest.approx(15.0, abs=0.01)

    # compression is convex in dB, so a straight line across a 4 dB step reads low, never high
    assert -20.6 < input_p1db_dbm(pin, cubic_levels(pin)) < -20.4
    pin = np.array([-30.0, -24.0, -22.0, -21.0, -19.0, -17.0])
    assert -20.2 < input_p1db_dbm(pin, cubic_levels(pin)) < -20.0


def test_input_p1db_exact_interpolation():
    pin = np.array([-30.0, -25.0, -20.0, -15.0, -10.0])
    pout = pin + 14.0 - np.array([0.0, 0.0, 0.5, 1.5, 3.0])
    assert input_p1db_dbm(pin, pout) == pytest.approx(-17.5, abs=1e-12)


def test_input_p1db_needs_increasing_levels():
    pin = np.array([-30.0, -25.0, -20.0, -15.0, -10.0])
    pout = pin + 14.0 - np.array([0.0, 0.0, 0.5, 1.5, 3.0])
    with pytest.raises(MeasurementError, match="increase"):
        input_p1db_dbm(pin[::-1], pout[::-1])
    with pytest.raises(MeasurementError, match="increase"):
        input_p1db_dbm(pin[[0, 2, 1, 3, 4]], pout[[0, 2, 1, 3, 4]])


def test_input_p1db_first_crossing():
    # gain falls past 1 dB, recovers, then falls again: the first crossing counts
    pin = np.array([-30.0, -25.0, -20.0, -15.0, -10.0])
    pout = pin + 14.0 - np.array([0.0, 0.0, 2.0, 0.5, 3.0])
    assert input_p1db_dbm(pin, pout) == pytest.approx(-22.5, abs=1e-12)


def test_input_p1db_without_compression():
    pin = np.array([-30.0, -25.0, -20.0])
    with pytest.raises(MeasurementError, match="never compresses"):
        input_p1db_dbm(pin, pin + 14.0 - np.array([0.0, 0.2, 0.6]))


def test_iip3():
    assert iip3_dbm(-30.0, -15.0, -55.0) == pytest.approx(-10.0, abs=1e-12)

    # a cubic stage y = a1 x + a3 x^3 with two tones of amplitude A
    a1, a3, amplitude = 4.0, -20.0, 0.01
    fundamental = a1 * amplitude + 9 / 4 * a3 * amplitude ** 3
    product = 3 / 4 * abs(a3) * amplitude ** 3
    pin = dbm_from_peak(amplitude)
    intercept = iip3_dbm(pin, dbm_from_peak(fundamental), dbm_from_peak(product))
    theory = dbm_from_peak(np.sqrt(4 / 3 * a1 / abs(a3)))
    assert intercept == pytest.approx(theory, abs=0.05)

    with pytest.raises(MeasurementError, match="not below"):
        iip3_dbm(-30.0, -50.0, -40.0)
