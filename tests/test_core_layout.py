# ---------------------------------------------------------------------------
# test_core_layout.py : port labels and wiring check of the drawn core
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import mdac_core  # noqa: E402


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "mdac_core.gds"
    kept, mdac_core.OUTPUT = mdac_core.OUTPUT, path
    mdac_core.main()
    mdac_core.OUTPUT = kept
    result = db.Layout()
    result.read(str(path))
    return result


def top_labels(layout):
    top = layout.cell("mdac_core")
    return {shape.text_string for index in layout.layer_indexes() for shape in top.shapes(index).each()
            if shape.is_text()}


def test_every_port_is_labelled_in_the_top_cell(layout):
    text = (ROOT / "spice/mdac_core.spice").read_text().replace("\n+", " ")
    ports = re.search(r"^\.subckt mdac_core (.*)$", text, re.M).group(1).split()
    assert set(ports) <= top_labels(layout)


def test_ota_is_placed_once_with_its_nets_labelled(layout):
    top = layout.cell("mdac_core")
    placed = [instance for instance in top.each_inst() if instance.cell.name == "ota"]
    assert len(placed) == 1
    box = placed[0].dbbox()
    assert box.left == pytest.approx(mdac_core.OTA_X)
    assert box.center().y == pytest.approx(mdac_core.OTA_AXIS)
    assert {"xp", "xn", "cmc", "vbp", "vbpc", "vbnc"} <= top_labels(layout)


def test_leaf_cells_inside_the_core_carry_no_labels(layout):
    for name in ("bootswitch_core", "cmfb_core", "pair_switches", "trim_switches", "summing_switches"):
        cell = layout.cell(name)
        assert not any(shape.is_text() for index in layout.layer_indexes() for shape in cell.shapes(index).each())


def test_wiring_check_finds_a_short(tmp_path):
    local = db.Layout()
    wires = mdac_core.Wires(local.create_cell("TOP"))
    wires.line(mdac_core.METAL4, "xp", 0, 0, 0, 10)
    wires.line(mdac_core.METAL4, "xn", 0.3, 5, 0.3, 20)
    with pytest.raises(ValueError, match="xp"):
        wires.check()
