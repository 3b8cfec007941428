import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import kit_rules  # noqa: E402

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


def table(path, names=LAYERS):
    blocks = "".join(f"<properties><source>{layer}/{datatype}@1</source><name>{name}.drawing</name></properties>\n"
                     for name, (layer, datatype) in names.items())
    path.write_text(f"<?xml version=\"1.0\"?>\n<layer-properties>\n{blocks}</layer-properties>\n")
    return path


def draw(path, shapes):
    """A GDS with one top cell; shapes are (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


# Every case carries a small N+ device area next to a tie and a Metal1 wire,
# so that the layers a drawn core always has are present.
BASE = [("Activ", 0, 0, 1, 1), ("Activ", 2, 0, 3, 1), ("pSD", 1.8, -0.2, 3.2, 1.2), ("Metal1", 0, 5, 0.2, 6)]


def run(tmp_path, shapes, names=LAYERS):
    gds = draw(tmp_path / "case.gds", BASE + shapes)
    return kit_rules.main([str(gds), "--layers", str(table(tmp_path / "layers.lyp", names))])


# LU.b

@pytest.mark.parametrize("gap, code", [(19.9, 0), (20.1, 1)])
def test_latchup_distance(tmp_path, gap, code):
    # N+ strip whose far end lies gap um from the nearest tie edge
    assert run(tmp_path, [("Activ", 3.5, 0, 3.0 + gap, 1)]) == code


def test_latchup_ignores_nplus_in_well(tmp_path):
    assert run(tmp_path, [("Activ", 40, 0, 41, 1), ("NWell", 39, -1, 42, 2)]) == 0


def test_latchup_well_tie_is_no_substrate_tie(tmp_path):
    # A P+ area inside an NWell does not tie the substrate.
    shapes = [("Activ", 40, 0, 41, 1), ("Activ", 42, 0, 43, 1), ("pSD", 41.8, -0.2, 43.2, 1.2),
              ("NWell", 41.5, -1, 44, 2)]
    assert run(tmp_path, shapes) == 1


# WIDE-METAL SPACING

def pair(name, width, run_length, space, y=20.0):
    """A line of the given width beside a minimum line, facing over run_length."""
    return [(name, 0, y, run_length, y + width), (name, 0, y + width + space, run_length, y + width + space + 0.2)]


@pytest.mark.parametrize("space, code", [(0.22, 0), (0.215, 1)])
def test_metal1_beside_wide_line(tmp_path, space, code):
    assert run(tmp_path, pair("Metal1", 0.31, 1.1, space)) == code


def test_metal1_narrow_line_or_short_run(tmp_path):
    assert run(tmp_path, pair("Metal1", 0.30, 1.1, 0.2)) == 0
    assert run(tmp_path, pair("Metal1", 0.31, 1.0, 0.2)) == 0


@pytest.mark.parametrize("name", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, code", [(0.24, 0), (0.235, 1)])
def test_upper_metal_beside_wide_line(tmp_path, name, space, code):
    assert run(tmp_path, pair(name, 0.40, 1.1, space)) == code


def test_upper_metal_narrow_line(tmp_path):
    assert run(tmp_path, pair("Metal2", 0.39, 1.1, 0.22)) == 0


@pytest.mark.parametrize("name", ["Metal1", "Metal3"])
@pytest.mark.parametrize("space, code", [(0.60, 0), (0.59, 1)])
def test_very_wide_line(tmp_path, name, space, code):
    assert run(tmp_path, pair(name, 10.1, 10.1, space)) == code


def test_very_wide_line_short_run(tmp_path):
    assert run(tmp_path, pair("Metal2", 10.1, 10.0, 0.3)) == 0


@pytest.mark.parametrize("space, code", [(5.0, 0), (4.9, 1)])
def test_top_metal2(tmp_path, space, code):
    assert run(tmp_path, pair("TopMetal2", 5.1, 50.1, space)) == code


def test_top_metal2_short_run(tmp_path):
    assert run(tmp_path, pair("TopMetal2", 5.1, 50.0, 2.0)) == 0


def test_space_inside_one_polygon(tmp_path):
    # A wide line and its own narrow return, 0.2 um apart: a notch is a space too.
    shapes = [("Metal2", 0, 20, 2, 20.5), ("Metal2", 0, 20.7, 2, 20.9), ("Metal2", 2, 20, 2.3, 20.9)]
    assert run(tmp_path, shapes) == 1


# INPUTS THAT MUST FAIL

def test_missing_layer_in_table(tmp_path):
    names = {name: value for name, value in LAYERS.items() if name != "TopMetal2"}
    assert run(tmp_path, [], names) == 2


def test_layout_without_active(tmp_path):
    gds = draw(tmp_path / "case.gds", [("Metal1", 0, 0, 1, 1)])
    assert kit_rules.main([str(gds), "--layers", str(table(tmp_path / "layers.lyp"))]) == 2


def test_unreadable_file(tmp_path):
    gds = tmp_path / "case.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbage, no stream records")
    assert kit_rules.main([str(gds), "--layers", str(table(tmp_path / "layers.lyp"))]) == 2


def test_missing_file(tmp_path):
    assert kit_rules.main([str(tmp_path / "none.gds"), "--layers", str(table(tmp_path / "layers.lyp"))]) == 2


def test_kit_layer_table():
    path = kit_rules.default_table()
    if not path.is_file():
        pytest.fail(f"no kit layer table at {path}")
    names = kit_rules.layer_table(path)
    assert names["Activ"] == (1, 0) and names["Metal1"] == (8, 0) and names["TopMetal2"] == (134, 0)
