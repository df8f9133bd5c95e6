"""The varactors' well taps are contacted: the check that stands in for Magic's licon.16, which marks
every varactor gate as an uncontacted tap (the kit's own generated cap_var_lvt too)."""

import sys
from pathlib import Path

import pytest

import klayout.db as db  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import ilfd  # noqa: E402

SIZES = [(2, 0.25, 50), (2, 0.25, 35), (2, 0.25, 56), (2, 0.5, 14), (2, 0.5, 11), (2, 0.5, 9)]


def region(drawing, cell, name):
    return db.Region(cell.begin_shapes_rec(drawing.index[name]))


def uncontacted_taps(drawing, cell):
    """pieces of tap outside the gates that hold no licon"""
    taps = (region(drawing, cell, "tap") - region(drawing, cell, "poly")).merged()
    licon = region(drawing, cell, "licon")
    return [piece for piece in taps.each() if (db.Region(piece) & licon).is_empty()]


def well_strips(drawing, cell):
    return (region(drawing, cell, "tap") - region(drawing, cell, "poly")).merged().count()


@pytest.mark.parametrize("w,l,fingers", SIZES)
def test_every_tap_strip_is_contacted(w, l, fingers):
    drawing = ilfd.Drawing()
    device = ilfd.varactor(drawing, "v", w, l, fingers)
    # the well strips between and beside the fingers, and the substrate tap
    assert well_strips(drawing, device.cell) == fingers + 2
    assert uncontacted_taps(drawing, device.cell) == []


def test_a_strip_without_licon_is_found():
    drawing = ilfd.Drawing()
    device = ilfd.varactor(drawing, "v", 2, 0.25, 4)
    shapes = device.cell.shapes(drawing.index["licon"])
    # remove the licons of the first well strip (the leftmost column)
    left = min(shape.dbbox().left for shape in shapes.each())
    for shape in [s for s in shapes.each() if abs(s.dbbox().left - left) < 1e-6]:
        shapes.erase(shape)
    assert len(uncontacted_taps(drawing, device.cell)) == 1


def test_an_empty_cell_has_no_strip():
    drawing = ilfd.Drawing()
    assert well_strips(drawing, drawing.cell("empty")) == 0
