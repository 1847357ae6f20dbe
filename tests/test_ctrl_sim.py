"""Reading the control logic testbench's output."""

import pytest

from measure.ctrl_sim import cell_models, count_cases, read_failures
from measure.errors import MeasurementError

PASSING = "PASS pre1.reset\nPASS pre1.wake_phase_500ps\nctrl_failures = 0\n"
FAILING = ("PASS pre1.reset\nFAIL pre1.drop_in_count: pd=0\nFAIL pre0.short_pulse: t 100 to 011\n"
           "ctrl_failures = 2\n")


def test_count_of_a_passing_run():
    assert read_failures(PASSING) == 0


def test_count_of_a_failing_run():
    assert read_failures(FAILING) == 2


def test_missing_count_line():
    with pytest.raises(MeasurementError, match="0 ctrl_failures lines"):
        read_failures("PASS pre1.reset\n")


def test_two_count_lines():
    with pytest.raises(MeasurementError, match="2 ctrl_failures lines"):
        read_failures(PASSING + "ctrl_failures = 0\n")


def test_count_that_is_not_a_number():
    with pytest.raises(MeasurementError, match="not a count"):
        read_failures("PASS pre1.reset\nctrl_failures = x\n")


def test_fail_lines_against_the_count():
    with pytest.raises(MeasurementError, match="counts 1 failures but printed 2 FAIL lines"):
        read_failures(FAILING.replace("ctrl_failures = 2", "ctrl_failures = 1"))


def test_no_case_lines():
    with pytest.raises(MeasurementError, match="no PASS or FAIL"):
        read_failures("ctrl_failures = 0\n")


def test_case_count_leaves_out_skips_and_other_lines():
    text = FAILING + "SKIP pre0.drop_in_precharge: PRE_CYCLES is 0\npre2: t on edge 3\n"
    assert count_cases(text) == 3


def test_cell_models_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasurementError, match="PDK_ROOT is not set"):
        cell_models()


def test_cell_models_missing_from_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasurementError, match="no stdcell model at .*sg13g2_stdcell.v"):
        cell_models()
