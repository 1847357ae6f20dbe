"""Cascaded two-ports and the noise of a passive input network."""

from pathlib import Path

import numpy as np
import pytest

from measure import cascade, twoport
from measure.errors import MeasurementError
from measure.noise import NoiseParameters, noise_figure_db
from measure.touchstone import read_twoport

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
ROOM = 300.15

# a bilateral stage that is stable into 50 ohm, with a noise optimum off the centre
STAGE_S = np.array([[0.78 - 0.20j, -0.036 + 0.067j], [-2.80 + 1.92j, 0.09 + 0.42j]])
STAGE_NOISE = NoiseParameters(0.61, 0.68 + 0.09j, 19.0)

# a matched 3 dB pad: L = 2
PAD_3DB = np.array([[0, 1 / np.sqrt(2)], [1 / np.sqrt(2), 0]], dtype=complex)

# F = 2 into 50 ohm: Fmin of 3.01 dB at Gamma_opt = 0
STAGE_F2 = NoiseParameters(10 * np.log10(2), 0j, 10.0)


def lossless_network(frequency=2.44e9):
    """Series 6 nH, shunt 0.4 pF, series 6 pF, shunt 0.3 pF, all lossless."""
    omega = 2 * np.pi * frequency
    abcd = (cascade.series(1j * omega * 6e-9) @ cascade.shunt(1j * omega * 0.4e-12)
            @ cascade.series(1 / (1j * omega * 6e-12)) @ cascade.shunt(1j * omega * 0.3e-12))
    return cascade.abcd_to_s(abcd)


def test_thru_gives_back_the_stage():
    thru = np.array([[0, 1], [1, 0]], dtype=complex)
    result = cascade.input_cascade(thru, STAGE_S, STAGE_NOISE, ROOM)
    assert result.s == pytest.approx(STAGE_S, abs=1e-12)
    assert result.nf_db == pytest.approx(float(noise_figure_db(STAGE_NOISE, 0)), abs=1e-12)
    assert result.network_nf_db == pytest.approx(0, abs=1e-12)
    assert result.gt_db == pytest.approx(20 * np.log10(abs(STAGE_S[1, 0])), abs=1e-12)


def test_lossless_network_gives_back_the_stage_at_its_output_reflection():
    network = lossless_network()
    cascade.check_passive(network)
    result = cascade.input_cascade(network, STAGE_S, STAGE_NOISE, ROOM)
    gamma_source = complex(twoport.gamma_out(network, 0))
    assert result.gamma_at_stage == pytest.approx(gamma_source, abs=1e-12)
    assert result.nf_db == pytest.approx(float(noise_figure_db(STAGE_NOISE, gamma_source)), abs=1e-9)
    assert result.network_gain_db == pytest.approx(0, abs=1e-9)
    assert result.gt_db == pytest.approx(
        float(twoport.db(twoport.transducer_gain(STAGE_S, gamma_source, 0))), abs=1e-9)

    # the reflection at RFIN is the stage's input seen back through the network
    at_stage = complex(twoport.gamma_in(STAGE_S, 0))
    at_rfin = complex(twoport.gamma_in(network, at_stage))
    assert 20 * np.log10(abs(at_rfin)) == pytest.approx(result.s11_db, abs=1e-9)


def test_matched_3db_pad_at_290k_ahead_of_f2_gives_f4():
    result = cascade.input_cascade(PAD_3DB, STAGE_S, STAGE_F2, 290.0)
    assert 10 ** (result.network_nf_db / 10) == pytest.approx(2.0, rel=1e-12)
    assert 10 ** (result.nf_db / 10) == pytest.approx(4.0, rel=1e-12)
    assert result.network_gain_db == pytest.approx(-10 * np.log10(2), abs=1e-12)


@pytest.mark.parametrize("kelvin", [253.15, 300.15, 358.15])
def test_matched_pad_follows_its_temperature(kelvin):
    # F = 1 + (L - 1) T/290 on a matched source
    for loss_db in (1.0, 3.0, 6.0):
        through = 10 ** (-loss_db / 20)
        pad = np.array([[0, through], [through, 0]], dtype=complex)
        factor = cascade.passive_noise_factor(pad, 0, kelvin)
        assert factor == pytest.approx(1 + (10 ** (loss_db / 10) - 1) * kelvin / 290, rel=1e-12)


@pytest.mark.parametrize("source", [12.5, 25.0, 50.0, 180.0])
def test_series_resistor_from_any_source_reads_r_over_rs(source):
    # a series R at T fed from Rs at 290 K: F = 1 + (R/Rs)(T/290)
    resistor = 8.0
    s = cascade.abcd_to_s(cascade.series(resistor))
    gamma = (source - 50) / (source + 50)
    factor = cascade.passive_noise_factor(s, gamma, ROOM)
    assert factor == pytest.approx(1 + resistor / source * ROOM / 290, rel=1e-12)


def test_lossy_tee_against_its_own_thermal_noise():
    """A T of lossy branches from a reactive source, worked by summing each resistor's noise."""
    kelvin = 330.0
    source = 30 + 40j
    arm_in, leg, arm_out = 3 + 25j, 40 - 90j, 6 - 15j
    s = cascade.abcd_to_s(cascade.series(arm_in) @ cascade.shunt(1 / leg) @ cascade.series(arm_out))
    gamma = (source - 50) / (source + 50)

    # open-circuit output voltage: the source and arm_in divide against the leg, arm_out adds its own
    through = leg / (source + arm_in + leg)
    back = (source + arm_in) / (source + arm_in + leg)
    output = (4 * BOLTZMANN * (290 * source.real * abs(through) ** 2 + kelvin * arm_in.real * abs(through) ** 2
                               + kelvin * leg.real * abs(back) ** 2 + kelvin * arm_out.real))
    expected = output / (4 * BOLTZMANN * 290 * source.real * abs(through) ** 2)
    assert cascade.passive_noise_factor(s, gamma, kelvin) == pytest.approx(expected, rel=1e-10)


def test_cascade_of_two_pads_is_a_6db_pad():
    total = cascade.cascade(PAD_3DB, PAD_3DB)
    assert total == pytest.approx(np.array([[0, 0.5], [0.5, 0]]), abs=1e-12)


def test_abcd_round_trip(pad_s_parameters):
    s = pad_s_parameters(np.array([1e9, 2.44e9, 6e9]))
    assert cascade.abcd_to_s(cascade.s_to_abcd(s)) == pytest.approx(s, abs=1e-12)
    assert cascade.cascade(s[1], STAGE_S) == pytest.approx(
        cascade.abcd_to_s(cascade.s_to_abcd(s[1]) @ cascade.s_to_abcd(STAGE_S)), abs=1e-12)


def test_friis():
    assert cascade.friis(2.0, 0.5, 2.0) == pytest.approx(4.0)
    assert cascade.friis(1.0, 1.0, 1.6) == pytest.approx(1.6)


def test_stage_from_a_file_through_a_thru():
    stage = read_twoport(CASES / "measure_noise_case.s2p", require_noise=True)
    thru = np.array([[0, 1], [1, 0]], dtype=complex)
    result = cascade.input_cascade(thru, stage.s_at(4e9), stage.noise_at(4e9), 290.0, z0=stage.z0)
    assert result.nf_db == pytest.approx(float(noise_figure_db(stage.noise_at(4e9), 0)), abs=1e-12)


def test_stage_file_without_noise_fails():
    stage = read_twoport(CASES / "measure_device_case.s2p")
    assert stage.noise is None
    with pytest.raises(MeasurementError, match="no noise"):
        cascade.input_cascade(PAD_3DB, stage.s[0], stage.noise, 290.0)


@pytest.mark.parametrize("network, message", [
    (np.array([[0, 1.2], [1.2, 0]], dtype=complex), "not passive"),
    (np.array([[0, np.nan], [1, 0]], dtype=complex), "finite"),
    (np.zeros((3, 3), dtype=complex), "shape"),
    (np.array([[1, 0], [0, 1]], dtype=complex), "passes no power"),
])
def test_garbled_network_fails(network, message):
    with pytest.raises(MeasurementError, match=message):
        cascade.input_cascade(network, STAGE_S, STAGE_NOISE, ROOM)


@pytest.mark.parametrize("kelvin", [0.0, -20.0, np.nan])
def test_temperature_must_be_physical(kelvin):
    with pytest.raises(MeasurementError, match="above 0 K"):
        cascade.input_cascade(PAD_3DB, STAGE_S, STAGE_NOISE, kelvin)


def test_other_bad_inputs_fail():
    with pytest.raises(MeasurementError, match="unit circle"):
        cascade.passive_noise_factor(PAD_3DB, 1.2, ROOM)
    with pytest.raises(MeasurementError, match="one frequency"):
        cascade.input_cascade(np.stack([PAD_3DB, PAD_3DB]), STAGE_S, STAGE_NOISE, ROOM)
    with pytest.raises(MeasurementError, match="S21 = 0"):
        cascade.s_to_abcd(np.array([[1, 0], [0, 1]], dtype=complex))
    with pytest.raises(MeasurementError, match="referred to"):
        cascade.input_cascade(PAD_3DB, STAGE_S, NoiseParameters(0.6, 0.5, 10.0, z0=75.0), ROOM)
    with pytest.raises(MeasurementError, match="at least one"):
        cascade.cascade()
