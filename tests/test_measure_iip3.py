"""Two-tone intercept fit and the iip3 post step."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import iip3_post
from measure.errors import MeasurementError
from measure.largesignal import intercept_fit

ROOT = Path(__file__).resolve().parents[1]
F1, F2 = 2.44e9, 2.45e9
START, DWELL, SETTLE = 5e-9, 120e-9, 15e-9


def peak_for_dbm(power_dbm, resistance=50.0):
    return np.sqrt(2 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def write_case(folder, unequal_time, write_wave, levels, output, f1=F1, f2=F2, setup_levels=None,
               step=5e-12):
    """Step two tones through the levels and write the bench's files.

    output(slot, x, time) gives the output wave from each sample's level index and the input
    wave x, which is the voltage across a matched input, half the source's open-circuit voltage.
    """
    time = unequal_time(START + len(levels) * DWELL, step=step)
    slot = np.clip(((time - START) // DWELL).astype(int), 0, len(levels) - 1)
    amplitude = np.array([peak_for_dbm(level) for level in levels])[slot]
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 0.7))
    write_wave(folder / "iip3_wave.txt", ["time", "v(rfout)", "v(vs)"],
               [time, output(slot, x, time), 2 * x])
    listed = " ".join(f"{level:g}" for level in (setup_levels or levels))
    (folder / "iip3_setup.txt").write_text(
        f"f1 {f1:g}\nf2 {f2:g}\nstart {START:g}\ndwell {DWELL:g}\nsettle {SETTLE:g}\n"
        f"rsource 50\nrload 50\nlevels {listed}\n")


def run_post(folder):
    """Run the post step as signoff does and return (exit status, figures, stderr)."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "measure.iip3_post"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key] = float(value)
    return result.returncode, figures, result.stderr


# cubic stage

A1, A3 = 4.0, -20.0
CUBIC_LEVELS = [-45.0, -40.0, -35.0]


def cubic(slot, x, time):
    return A1 * x + A3 * x ** 3


def test_cubic_stage_meets_closed_form(tmp_path, unequal_time, write_wave):
    print("cubic stage y = 4 x - 20 x^3 at -45, -40 and -35 dBm per tone")
    write_case(tmp_path, unequal_time, write_wave, CUBIC_LEVELS, cubic, step=2.5e-12)
    figures = iip3_post.figures(tmp_path)

    # amplitude^2 = (4/3) |a1/a3| per tone at the intercept, as power into 50 ohm
    closed_form = 10 * np.log10(4 / 3 * abs(A1 / A3) / (2 * 50) / 1e-3)
    print(f"fitted {figures['iip3_dbm']:.4f} dBm, closed form {closed_form:.4f} dBm")
    assert figures["im3_slope"] == pytest.approx(3.0, abs=2e-3)
    assert figures["fund_slope"] == pytest.approx(1.0, abs=5e-3)
    assert figures["iip3_dbm"] == pytest.approx(closed_form, abs=0.03)

    # each level's own figure, with the fundamental compressed by 3 (A/A_iip3)^2
    for level in CUBIC_LEVELS:
        name = iip3_post.level_name(level)
        compression = 1 - 3 * 10 ** ((level - closed_form) / 10)
        gain = 20 * np.log10(A1)
        assert figures[f"p_fund_{name}_dbm"] == pytest.approx(
            level + gain + 20 * np.log10(compression), abs=5e-3)
        assert figures[f"p_im3_{name}_dbm"] == pytest.approx(
            3 * level - 2 * closed_form + gain, abs=5e-3)
        assert figures[f"iip3_{name}_dbm"] == pytest.approx(
            closed_form + 10 * np.log10(compression), abs=5e-3)


def test_cubic_stage_end_to_end(tmp_path, unequal_time, write_wave):
    print("post step as a program on the cubic stage")
    write_case(tmp_path, unequal_time, write_wave, CUBIC_LEVELS, cubic)
    status, figures, error = run_post(tmp_path)
    assert status == 0, error
    assert set(figures) == {"im3_slope", "fund_slope", "iip3_dbm",
                            *(f"{kind}_{name}_dbm" for kind in ("iip3", "p_fund", "p_im3")
                              for name in ("m45", "m40", "m35"))}
    assert figures["im3_slope"] == pytest.approx(3.0, abs=5e-3)


# unequal tones and products, not on a straight line

LEVELS = [-40.0, -35.0, -30.0]
FUND = [-25.0, -20.0, -15.0]
IM3 = [-95.0, -79.0, -65.0]


def unequal(slot, x, time):
    """Lower tone 0.3 dB up and upper tone 0.3 dB down; lower product 2 dB up, upper 2 dB down."""
    fund = np.array(FUND)[slot]
    im3 = np.array(IM3)[slot]
    return (peak_for_dbm(fund + 0.3) * np.cos(2 * np.pi * F1 * time + 1.0)
            + peak_for_dbm(fund - 0.3) * np.cos(2 * np.pi * F2 * time - 0.4)
            + peak_for_dbm(im3 + 2.0) * np.cos(2 * np.pi * (2 * F1 - F2) * time + 0.3)
            + peak_for_dbm(im3 - 2.0) * np.cos(2 * np.pi * (2 * F2 - F1) * time - 2.0)
            + 0.02 + peak_for_dbm(-40.0) * np.cos(2 * np.pi * 2 * F1 * time))


@pytest.mark.parametrize("f1, f2", [(F1, F2), (F2, F1)])
def test_unequal_tones_in_either_order(tmp_path, unequal_time, write_wave, f1, f2):
    print(f"unequal tones and products, f1 {f1:g} Hz and f2 {f2:g} Hz")
    write_case(tmp_path, unequal_time, write_wave, LEVELS, unequal, f1, f2)
    figures = iip3_post.figures(tmp_path)

    # least squares: IM3 = -79.667 + 3 (pin + 35), fundamental = pin + 15, meeting at -5.1667
    assert figures["im3_slope"] == pytest.approx(3.0, abs=2e-3)
    assert figures["fund_slope"] == pytest.approx(1.0, abs=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(-5.1667, abs=5e-3)
    assert figures["p_fund_m35_dbm"] == pytest.approx(-20.0, abs=2e-3)
    assert figures["p_im3_m35_dbm"] == pytest.approx(-79.0, abs=5e-3)
    assert figures["iip3_m40_dbm"] == pytest.approx(-5.0, abs=5e-3)
    assert figures["iip3_m35_dbm"] == pytest.approx(-5.5, abs=5e-3)
    assert figures["iip3_m30_dbm"] == pytest.approx(-5.0, abs=5e-3)


# the fit alone

def test_fit_of_exact_lines():
    fund_slope, im3_slope, intercept = intercept_fit([-40, -35, -30], [-26, -21, -16],
                                                     [-96, -81, -66])
    assert (fund_slope, im3_slope) == (pytest.approx(1.0), pytest.approx(3.0))
    assert intercept == pytest.approx(-5.0, abs=1e-9)


@pytest.mark.parametrize("pin, fund, im3, message", [
    ([-35, -30], [-20, -15], [-80, -65], "three or more"),
    ([-30, -35, -40], [-15, -20, -25], [-65, -80, -95], "must increase"),
    ([-35, -35, -30], [-20, -20, -15], [-80, -80, -65], "must increase"),
    ([-40, -35, -30], [-25, -20, -15], [-95, -80], "three or more"),
    ([-40, -35, -30], [-25, -20, -15], [-95, -80, float("nan")], "not finite"),
    ([-40, -35, -30], [-25, -20, -15], [-95, -80, -10], "not all below"),
    ([-40, -35, -30], [-25, -20, -15], [-65, -62.5, -60], "no faster"),
])
def test_fit_refuses(pin, fund, im3, message):
    with pytest.raises(MeasurementError, match=message):
        intercept_fit(pin, fund, im3)


# bad inputs to the post step

@pytest.mark.parametrize("levels", [[-35.0, -30.0], [-30.0, -35.0, -40.0], [-35.0, -35.0, -30.0]])
def test_post_refuses_level_set(tmp_path, unequal_time, write_wave, levels):
    print(f"level set {levels} dBm")
    write_case(tmp_path, unequal_time, write_wave, levels, cubic)
    with pytest.raises(MeasurementError, match="three or more and increase"):
        iip3_post.figures(tmp_path)


def test_post_setup_disagrees_with_wave(tmp_path, unequal_time, write_wave):
    write_case(tmp_path, unequal_time, write_wave, CUBIC_LEVELS, cubic,
               setup_levels=[-46.0, -40.0, -35.0])
    with pytest.raises(MeasurementError, match="level 0: tone at 2.44e.09 Hz measures -45.00 dBm"):
        iip3_post.figures(tmp_path)


@pytest.mark.parametrize("name", ["iip3_wave.txt", "iip3_setup.txt"])
def test_post_missing_file(tmp_path, unequal_time, write_wave, name):
    write_case(tmp_path, unequal_time, write_wave, CUBIC_LEVELS, cubic)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match=f"{name}: no such file"):
        iip3_post.figures(tmp_path)
    status, figures, error = run_post(tmp_path)
    assert status != 0 and not figures and f"{name}: no such file" in error


@pytest.mark.parametrize("name, text, message", [
    ("iip3_setup.txt", "f1 2.44g\nf2 two\n", "'two' is not a number"),
    ("iip3_setup.txt", "f1 2.44g\nf2 2.45g\nstart 5n\ndwell 120n\nsettle 15n\nrsource 50\n"
                       "rload 50\n", "missing levels"),
    ("iip3_wave.txt", " time v(rfout) v(vs)\n 0 1 2\n 1e-12 1 x\n", "not a number"),
    ("iip3_wave.txt", " time v(rfout)\n 0 1\n", "expected 3 columns"),
])
def test_post_garbled_file(tmp_path, unequal_time, write_wave, name, text, message):
    write_case(tmp_path, unequal_time, write_wave, CUBIC_LEVELS, cubic)
    (tmp_path / name).write_text(text)
    with pytest.raises(MeasurementError, match=message):
        iip3_post.figures(tmp_path)
    status, figures, error = run_post(tmp_path)
    assert status != 0 and not figures and "iip3_post: error" in error


def test_post_window_shorter_than_beat(tmp_path, unequal_time, write_wave):
    write_case(tmp_path, unequal_time, write_wave, CUBIC_LEVELS, cubic)
    setup = tmp_path / "iip3_setup.txt"
    setup.write_text(setup.read_text().replace(f"settle {SETTLE:g}", "settle 30n"))
    with pytest.raises(MeasurementError, match="common period"):
        iip3_post.figures(tmp_path)
