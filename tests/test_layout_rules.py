# ---------------------------------------------------------------------------
# test_layout_rules.py : known failures and passes of layout/rules.py
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
sys.path.insert(0, str(LAYOUT))
import rules  # noqa: E402


def write(path, shapes):
    """GDS with one top cell TOP holding boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def tie_and_nplus(distance):
    """A contacted substrate tie and an N+ area whose far edge lies distance um from the tie."""
    return [(rules.ACTIV, 0, 0, 1, 1), (rules.PSD, -0.2, -0.2, 1.2, 1.2), (rules.CONT, 0.4, 0.4, 0.56, 0.56),
            (rules.ACTIV, distance, 0, distance + 1, 1)]


def beside(layer, width, space, run):
    """A line width wide and run long with a 0.2 um line space beside it over the same run."""
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + 0.2)]


# ---------------------------------------------------------------------------
# each failure names its own rule
# ---------------------------------------------------------------------------
FAILING = {
    "LU.b":   tie_and_nplus(1 + 24),
    "M2.e":   beside(rules.METAL2, 0.5, 0.2, 2),
    "M3.f":   beside(rules.METAL3, 12, 0.5, 12),
    "TM2.bR": [(rules.TOPMETAL2, 0, 0, 60, 6), (rules.TOPMETAL2, 0, 10, 60, 12)],
    "M1.e":   beside(rules.METAL1, 0.4, 0.2, 2),
}

PASSING = {
    "LU.b":   tie_and_nplus(1 + 18.9),
    "M2.e":   beside(rules.METAL2, 0.5, 0.24, 2),
    "M3.f":   beside(rules.METAL3, 12, 0.6, 12),
    "TM2.bR": [(rules.TOPMETAL2, 0, 0, 60, 6), (rules.TOPMETAL2, 0, 11, 60, 13)],
    "M1.e":   beside(rules.METAL1, 0.4, 0.22, 2),
}


@pytest.mark.parametrize("rule", FAILING)
def test_fails_for_its_rule(tmp_path, rule):
    found = rules.check(write(tmp_path / "case.gds", FAILING[rule]), "TOP")[1]
    assert list(found) == [rule]


@pytest.mark.parametrize("rule", PASSING)
def test_passes_just_inside(tmp_path, rule):
    assert rules.check(write(tmp_path / "case.gds", PASSING[rule]), "TOP")[1] == {}


# ---------------------------------------------------------------------------
# the thresholds of width and run
# ---------------------------------------------------------------------------
def test_line_of_exactly_the_width_is_not_wide(tmp_path):
    assert rules.check(write(tmp_path / "case.gds", beside(rules.METAL2, 0.39, 0.22, 2)), "TOP")[1] == {}


def test_run_of_exactly_one_micron_passes(tmp_path):
    assert rules.check(write(tmp_path / "case.gds", beside(rules.METAL4, 0.5, 0.2, 1)), "TOP")[1] == {}


def test_wide_run_under_ten_microns_keeps_the_narrow_rule(tmp_path):
    found = rules.check(write(tmp_path / "case.gds", beside(rules.METAL5, 12, 0.5, 9)), "TOP")[1]
    assert found == {}


def test_part_of_a_long_nplus_area_beyond_reach(tmp_path):
    shapes = tie_and_nplus(10)[:-1] + [(rules.ACTIV, 10, 0, 30, 1)]
    found = rules.check(write(tmp_path / "case.gds", shapes), "TOP")[1]
    assert list(found) == ["LU.b"]


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 1, 1), (rules.PSD, -0.2, -0.2, 1.2, 1.2), (rules.ACTIV, 5, 0, 6, 1)]
    assert list(rules.check(write(tmp_path / "case.gds", shapes), "TOP")[1]) == ["LU.b"]


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def run(*arguments):
    return subprocess.run([sys.executable, str(LAYOUT / "rules.py"), *arguments], capture_output=True, text=True)


def test_violation_exits_non_zero_with_places(tmp_path):
    result = run(write(tmp_path / "case.gds", FAILING["M2.e"]), "TOP")
    assert result.returncode == 1
    assert "M2.e violated at (" in result.stdout


def test_clean_layout_exits_zero(tmp_path):
    assert run(write(tmp_path / "case.gds", PASSING["M2.e"]), "TOP").returncode == 0


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"this is not a stream file")
    result = run(str(path), "TOP")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_missing_file_fails(tmp_path):
    assert run(str(tmp_path / "absent.gds"), "TOP").returncode == 2


def test_missing_top_cell_fails(tmp_path):
    assert run(write(tmp_path / "case.gds", PASSING["M2.e"]), "OTHER").returncode == 2


def test_layout_without_needed_layers_fails(tmp_path):
    result = run(write(tmp_path / "case.gds", [((36, 0), 0, 0, 5, 5)]), "TOP")
    assert result.returncode == 2
    assert "none of the layers" in result.stderr
