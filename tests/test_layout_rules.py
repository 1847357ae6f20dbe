"""layout/rules.py on small layouts drawn at run time."""

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402


def draw(path, boxes):
    """Write a GDS with one top cell holding boxes given as (kit layer name, x1, y1, x2, y2) in um."""
    layers = rules.kit_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("trial")
    for name, *corners in boxes:
        top.shapes(layout.layer(*layers[name])).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def tie(x, y):
    """A contacted substrate tie of 1 um by 1 um at (x, y)."""
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58), ("Metal1", x, y, x + 1, y + 1)]


def n_plus(x, y):
    return [("Activ", x, y, x + 2, y + 2)]


def farthest(output):
    """The LU.b distance that rules.py printed, in um."""
    line = next(line for line in output.splitlines() if line.split()[:1] == ["LU.b"])
    return float(re.search(r"tie: ([0-9.]+) um", line)[1])


def run(path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(path)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout)
    return result


@pytest.fixture
def clean():
    # N+ whose far corner is 12.04 um from a tie, lines at their wide-line spaces, TopMetal2 6 um apart
    return [*tie(0, 0), *n_plus(11, 0),
            ("Metal1", 0, 10, 1, 15), ("Metal1", 1.22, 10, 1.5, 15),
            ("Metal2", 0, 20, 1, 25), ("Metal2", 1.24, 20, 1.6, 25),
            ("Metal3", 0, 30, 12, 42), ("Metal3", 12.6, 30, 25, 42),
            ("TopMetal2", 0, 50, 6, 110), ("TopMetal2", 12, 50, 18, 110)]


def test_clean_layout_passes(tmp_path, clean):
    result = run(draw(tmp_path / "clean.gds", clean))
    assert result.returncode == 0
    assert farthest(result.stdout) == pytest.approx(math.hypot(12, 1), abs=0.05)
    assert "rules.py: 0 violations" in result.stdout


def test_tie_too_far_fails(tmp_path, clean):
    boxes = clean + n_plus(30, 0)
    result = run(draw(tmp_path / "far.gds", boxes))
    assert result.returncode == 1
    assert farthest(result.stdout) == pytest.approx(math.hypot(31, 1), abs=0.05)
    assert "FAIL" in next(line for line in result.stdout.splitlines() if "LU.b" in line)


def test_no_tie_fails(tmp_path):
    result = run(draw(tmp_path / "untied.gds", n_plus(0, 0)))
    assert result.returncode == 1
    assert "no tie at all" in result.stdout


def test_uncontacted_p_activ_is_no_tie(tmp_path):
    boxes = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1), *n_plus(3, 0)]
    result = run(draw(tmp_path / "bare.gds", boxes))
    assert result.returncode == 1
    assert "no tie at all" in result.stdout


@pytest.mark.parametrize("metal, gap, rule",
                         [("Metal1", 0.2, "M1.e"), ("Metal2", 0.23, "Mn.e"), ("Metal5", 0.23, "Mn.e")])
def test_narrow_gap_beside_wide_line_fails(tmp_path, clean, metal, gap, rule):
    boxes = clean + [(metal, 40, 0, 41, 5), (metal, 41 + gap, 0, 41.5 + gap, 5)]
    result = run(draw(tmp_path / "narrow.gds", boxes))
    assert result.returncode == 1
    line = next(line for line in result.stdout.splitlines() if line.split()[:2] == [rule, metal])
    assert "FAIL" in line and f"{gap:.3f} um" in line


def test_short_run_is_not_judged(tmp_path, clean):
    # a 0.2 um gap over 0.8 um of run is only the plain spacing rule's business
    boxes = clean + [("Metal2", 40, 0, 41, 0.8), ("Metal2", 41.22, 0, 41.6, 0.8)]
    assert run(draw(tmp_path / "short.gds", boxes)).returncode == 0


def test_wide_plates_need_their_own_space(tmp_path, clean):
    boxes = clean + [("Metal4", 0, 60, 12, 72), ("Metal4", 12.5, 60, 25, 72)]
    result = run(draw(tmp_path / "plates.gds", boxes))
    assert result.returncode == 1
    assert any(line.split()[:2] == ["Mn.f", "Metal4"] and "FAIL" in line for line in result.stdout.splitlines())


def test_wide_top_metal_two_needs_five_um(tmp_path, clean):
    boxes = clean + [("TopMetal2", 40, 50, 46, 110), ("TopMetal2", 50, 50, 56, 110)]
    result = run(draw(tmp_path / "top.gds", boxes))
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert any(line.split()[:2] == ["TM2.bR", "TopMetal2"] and "4.000 um" in line for line in lines)


def test_unreadable_file_fails(tmp_path):
    text = tmp_path / "notes.gds"
    text.write_text("not a layout\n")
    for path in (text, tmp_path / "missing.gds"):
        result = run(path)
        assert result.returncode == 1
        assert "cannot measure" in result.stdout
