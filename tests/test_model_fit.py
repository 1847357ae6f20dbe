"""Tests of the model fit and of the model bench's reading of its runs."""

import math

from pathlib import Path

import numpy as np
import pytest

from measure.errors import MeasurementError
from measure.model_bench import (DECKS, SPICE_ERROR, bias_code, fit, measure_wake, read_model_power,
                                  set_code)
from measure.modelfit import (amplitude_v, complex_gain, compression_db, fit_c3, model_ip1db_dbm,
                              p1db_error_db)

ROOT = Path(__file__).resolve().parents[1]
LEVELS = np.array([-36, -26, -21, -18, -16, -14.5, -13, -11.5, -10, -8.5, -7, -5.5, -4, -2.0])


def test_error_is_the_same_for_a_model_too_high_and_too_low():
    print("model output 0.3 dB above and 0.3 dB below the transistors")
    assert p1db_error_db(3.6, 3.3) == pytest.approx(0.3)
    assert p1db_error_db(3.0, 3.3) == pytest.approx(0.3)
    assert p1db_error_db(-2.5, -2.0) == pytest.approx(0.5)
    assert p1db_error_db(-1.5, -2.0) == pytest.approx(0.5)


def test_error_of_a_missing_power_fails():
    with pytest.raises(MeasurementError):
        p1db_error_db(float("nan"), 3.0)
    with pytest.raises(MeasurementError):
        p1db_error_db(3.0, float("inf"))


def test_amplitude_of_zero_dbm_into_fifty_ohm():
    assert amplitude_v(0.0) == pytest.approx(math.sqrt(0.1))
    assert amplitude_v(-10.0) == pytest.approx(0.1)


def test_law_at_its_own_one_db_point_and_in_saturation():
    c3 = 10.875
    print(f"c3 {c3} /V^2: 1 dB point {model_ip1db_dbm(c3):.4f} dBm")
    assert model_ip1db_dbm(c3) == pytest.approx(-10.0, abs=1e-3)
    assert compression_db(amplitude_v(-10.0), c3) == pytest.approx(1.0, abs=1e-3)

    # twice the saturation amplitude: output held at (2/3) a_sat, a third of the linear gain
    saturation = 1 / math.sqrt(3 * c3)
    assert compression_db(2 * saturation, c3) == pytest.approx(20 * math.log10(3), abs=1e-9)
    assert compression_db(0.05, 0.0) == 0.0
    with pytest.raises(MeasurementError):
        compression_db(0.05, -1.0)
    with pytest.raises(MeasurementError):
        model_ip1db_dbm(0.0)


@pytest.mark.parametrize("c3", [4.7, 11.9, 27.4])
def test_fit_recovers_the_law_that_made_the_levels(c3):
    compression = compression_db(amplitude_v(LEVELS), c3)
    fitted, rms = fit_c3(LEVELS, compression)
    print(f"c3 {c3}: fitted {fitted:.5f}, rms {rms:.2e} dB")
    assert fitted == pytest.approx(c3, rel=1e-4)
    assert rms < 1e-4


def test_fit_leaves_out_the_one_db_point_and_above():
    c3 = 11.9
    compression = compression_db(amplitude_v(LEVELS), c3)
    first = int(np.nonzero(compression >= 1.0)[0][0])
    bent = compression.copy()
    bent[first:] += 5.0
    assert fit_c3(LEVELS, bent)[0] == pytest.approx(fit_c3(LEVELS, compression)[0], rel=1e-9)

    # a level moved below 1 dB does change the fit
    moved = compression.copy()
    moved[first - 1] += 0.05
    assert fit_c3(LEVELS, moved)[0] != pytest.approx(c3, rel=1e-3)


def test_fit_of_a_plateau_then_cliff_misses_the_one_db_point():
    # levels compressed as the transistors at fast_cold were, 0.5 dB up to -8.5 dBm then 1.5 dB
    measured = np.array([0.002, 0.016, 0.056, 0.124, 0.205, 0.275, 0.335, 0.372, 0.378, 0.499,
                         1.521, 2.755, 4.067, 5.877])
    c3, rms = fit_c3(LEVELS, measured)
    print(f"fitted c3 {c3:.3f} /V^2, rms {rms:.3f} dB, own 1 dB point {model_ip1db_dbm(c3):.2f} dBm")
    assert 4.0 < c3 < 5.5
    assert 0.05 < rms < 0.12


def test_fit_needs_three_levels_below_one_db_in_increasing_order():
    with pytest.raises(MeasurementError):
        fit_c3([-30, -20, -10], [0.1, 1.2, 3.0])
    with pytest.raises(MeasurementError):
        fit_c3(LEVELS[::-1], compression_db(amplitude_v(LEVELS[::-1]), 5.0))
    with pytest.raises(MeasurementError):
        fit_c3(LEVELS[:5], [0.0, 0.1, float("nan"), 0.2, 0.3])
    with pytest.raises(MeasurementError):
        fit_c3(LEVELS[:5], [0.0, 0.1, 0.2])


def test_complex_gain_of_a_quarter_turn():
    gain, phase = complex_gain(0.0, 4.0)
    assert gain == pytest.approx(20 * math.log10(4))
    assert phase == pytest.approx(90.0)
    assert complex_gain(-2.0, 0.0)[1] == pytest.approx(180.0)
    assert complex_gain(1.0, -1.0)[1] == pytest.approx(-45.0)
    with pytest.raises(MeasurementError):
        complex_gain(0.0, 0.0)


def test_model_power_line():
    assert read_model_power("pout_dbm = 2.499991\n") == pytest.approx(2.499991)
    for text in ("", "pout_dbm = 1.0\npout_dbm = 2.0\n", "pout_dbm = nan\n", "pout_dbm = x\n"):
        with pytest.raises(MeasurementError):
            read_model_power(text)


def test_spice_error_lines():
    for line in ("Error: indexing a scalar (S_2_1)", "doAnalyses: TRAN:  Timestep too small",
                 "ERROR: no such vector", "run simulation(s) aborted"):
        assert SPICE_ERROR.search(line), line
    for line in ("The temperature limiting function received NaN.", "Note: Starting dynamic gmin stepping",
                 "Warning: singular matrix"):
        assert not SPICE_ERROR.search(line), line


def write_run(folder, s21="s21_re 0.625\ns21_im 4.715\n", nf="nf_db 1.52\n"):
    """A run folder with the small-signal outputs and no transient."""
    if s21 is not None:
        (folder / "s21.txt").write_text(s21)
    if nf is not None:
        (folder / "nf.txt").write_text(nf)


@pytest.mark.parametrize("s21, nf", [
    (None, "nf_db 1.52\n"),
    ("s21_re 0.625\ns21_im 4.715\n", None),
    ("s21_re 0.625\n", "nf_db 1.52\n"),
    ("s21_re 0.625\ns21_im four\n", "nf_db 1.52\n"),
    ("s21_re 0.625\ns21_im 4.715\n", "nf_db nan\n"),
    ("s21_re 0.625\ns21_im 4.715\n", "nf_db -3\n"),
])
def test_missing_or_garbled_small_signal_output_fails(tmp_path, s21, nf):
    write_run(tmp_path, s21, nf)
    with pytest.raises(MeasurementError):
        fit(tmp_path)


def test_missing_levels_fail(tmp_path):
    write_run(tmp_path)
    with pytest.raises(MeasurementError):
        fit(tmp_path)


@pytest.mark.parametrize("text, code", [(None, 4), ("", 4), ("3.0", 3), ("0", 0), ("7", 7)])
def test_code_from_signoff(monkeypatch, text, code):
    if text is None:
        monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CODE", text)
    assert bias_code() == code


@pytest.mark.parametrize("text", ["8", "-1", "2.5", "four"])
def test_code_outside_the_pins_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(MeasurementError):
        bias_code()


def test_every_deck_takes_the_code():
    for deck in DECKS:
        text = set_code((ROOT / deck).read_text(), 6, deck)
        lines = [line for line in text.splitlines() if line.lower().startswith(".param code")]
        print(deck, lines)
        assert lines == [".param code=6"]
        assert "code={code}" in text


def test_a_deck_without_one_code_line_fails():
    with pytest.raises(MeasurementError):
        set_code("title\n.param iref=200u\n.end\n", 3, "none.sp")
    with pytest.raises(MeasurementError):
        set_code("title\n.param code=4\n.param code=5\n.end\n", 3, "two.sp")


def write_wake(folder, write_wave, unequal_time, tau=20e-9, fall=250e-9):
    """A wake deck's output: the tone's envelope rises as 1 - exp(-t / tau) after PD falls."""
    frequency = 2.44e9
    time = unequal_time(600e-9)
    power_down = np.where(time < fall, 1.2, np.where(time < fall + 1e-9, 1.2 * (1 - (time - fall) / 1e-9), 0.0))
    middle = fall + 0.5e-9
    envelope = np.where(time > middle, 1 - np.exp(-(time - middle) / tau), 0.0)
    output = 0.05 * envelope * np.sin(2 * np.pi * frequency * time)
    write_wave(folder / "wake_wave.txt", ["time", "v(rfout)", "v(pd)"], [time, output, power_down])
    (folder / "wake_setup.txt").write_text(
        f"frequency {frequency}\nvdd 1.2\nref_start 500e-9\nstop 600e-9\n")
    # the envelope is within 0.5 dB of its end from here on
    return tau * math.log(1 / (1 - 10 ** (-0.5 / 20))) * 1e9


def test_wake_of_an_exponential_envelope(tmp_path, write_wave, unequal_time):
    expected = write_wake(tmp_path, write_wave, unequal_time)
    measured = measure_wake(tmp_path)
    print(f"wake {measured:.2f} ns, envelope within 0.5 dB after {expected:.2f} ns")
    # Four-period windows stepped by one period reach 0.5 dB up to four periods early.
    assert expected - 2.0 < measured < expected + 0.5


def test_wake_needs_its_columns(tmp_path, write_wave, unequal_time):
    write_wake(tmp_path, write_wave, unequal_time)
    wave = tmp_path / "wake_wave.txt"
    wave.write_text(wave.read_text().replace("v(pd)", "v(en)", 1))
    with pytest.raises(MeasurementError):
        measure_wake(tmp_path)
