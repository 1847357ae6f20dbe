"""Reading the control logic testbench's output."""

import pytest

from measure.ctrl_sim import read_failures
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
