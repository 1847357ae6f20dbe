"""Values written twice in the hand-written netlists and benches."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def instance(path, name):
    found = re.search(rf"^{name}\s.*$", (ROOT / path).read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise AssertionError(f"{path}: no instance {name}")
    return found.group(0)


@pytest.mark.parametrize("name", ["XLg", "XLe", "XLd"])
def test_inductor_dcr_names_its_own_inductance(name):
    line = instance("cells/cahow_lna.spice", name)
    print(line)
    inductance = re.search(r"\bl=(\S+)", line).group(1)
    loss_of = re.search(r"\bdcr=\{.*?rloss\(([^)]*)\).*?\}", line).group(1)
    assert loss_of == inductance


def test_bias_bench_reads_q2_through_a_copy_of_re2():
    size = re.compile(r"rppd\s+(w=\S+\s+l=\S+)")
    cell = size.search(instance("cells/cahow_bias.spice", "XRE2")).group(1)
    bench = size.search(instance("benches/bias.sp", "XRE2copy")).group(1)
    print(f"RE2 {cell}, bench copy {bench}")
    assert bench == cell
