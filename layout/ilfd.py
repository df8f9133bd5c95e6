#!/usr/bin/env python3
"""The drawn ilfd: both Pierce cores, their injection devices and their banks, on SKY130 layers.

    $PYTHON_EXE layout/ilfd.py [--out build/gds/ilfd.gds]

Devices are drawn with klayout.db shapes; the kit's PCells need gdsfactory, which is not installed.
Units are um on the 5 nm grid.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "npc": (95, 20), "rpm": (86, 20), "urpm": (79, 20), "poly_res": (66, 13), "capm": (89, 44),
    "boundary": (235, 4),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "met4_label": (71, 5), "li_pin": (67, 16), "met1_pin": (68, 16), "met2_pin": (69, 16),
    "met3_pin": (70, 16), "met4_pin": (71, 16),
}


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """one layout in um, with a layer index for every name in LAYERS"""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, x0, y0, x1, y1):
        """a rectangle on the 5 nm grid; returns it in um"""
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        cell.shapes(self.index[layer]).insert(box)
        return box

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.index[f"{layer}_label"]).insert(db.DText(text, snap(x), snap(y)))

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        transform = db.DCplxTrans(1, rotation, mirror, snap(x), snap(y))
        return parent.insert(db.DCellInstArray(child.cell_index(), transform))

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


class Device:
    """a drawn device: its cell, its terminals as {name: [(layer, DBox)]} in the cell's own frame,
    and its bounding box"""

    def __init__(self, cell, pins):
        self.cell = cell
        self.pins = pins

    def bbox(self):
        return self.cell.dbbox()


def cut_origins(start, stop, size, space):
    """origins of as many cuts of a size and space as fit in [start, stop], centred"""
    count = int((stop - start + space) / (size + space) + 1e-9)
    margin = (stop - start - count * size - (count - 1) * space) / 2
    first = snap(start + int(margin / GRID + 1e-9) * GRID)
    return [snap(first + index * (size + space)) for index in range(count)]


# mim plate margins
# Mims abutted on one met3 plate sit at the 0.84 um of capm.2a. Mims on separate plates need 0.92 um
# between their boxes, which is Magic's 1.34 um from capm to unrelated met3 (capm.11).
MIM_PLATE = 0.42
MIM_VIA = 0.14  # capm.4


def mim(drawing, name, w, l):
    """sky130_fd_pr__cap_mim_m3_1: c0 is the capm top plate on met4, c1 the met3 bottom plate"""
    cell = drawing.cell(name)
    x0, y0, x1, y1 = MIM_PLATE, MIM_PLATE, MIM_PLATE + w, MIM_PLATE + l
    bottom = drawing.box(cell, "met3", 0, 0, x1 + MIM_PLATE, y1 + MIM_PLATE)
    drawing.box(cell, "capm", x0, y0, x1, y1)
    top = drawing.box(cell, "met4", x0, y0, x1, y1)

    # via3 over the whole plate at the least pitch, which Magic reads as one contact
    columns = cut_origins(x0 + MIM_VIA, x1 - MIM_VIA, 0.2, 0.2)
    rows = cut_origins(y0 + MIM_VIA, y1 - MIM_VIA, 0.2, 0.2)
    for x in columns:
        for y in rows:
            drawing.box(cell, "via3", x, y, x + 0.2, y + 0.2)
    return Device(cell, {"c0": [("met4", top)], "c1": [("met3", bottom)]})


# poly resistor head
RES_WIDTH = 0.35
RES_CUT = 2.0  # licon.1c: the one 0.19 x 2.0 contact of a precision resistor
RES_HEAD = RES_CUT + 0.08  # poly beyond the marker; Magic counts 0.08 of the marker into the head, for 2.16 um
RES_IMPLANT = {"xhigh_po_0p35": "urpm", "high_po_0p35": "rpm"}


def resistor(drawing, name, kind, l):
    """sky130_fd_pr__res_xhigh_po_0p35 or _high_po_0p35, vertical with r0 at the bottom; its body is the substrate"""
    cell = drawing.cell(name)
    implant_width = 1.27  # rpm.1a and urpm.1a
    x0 = (implant_width - RES_WIDTH) / 2
    x1 = x0 + RES_WIDTH
    poly_y0 = 0.2  # rpm grows 0.2 around the poly
    marker_y0 = poly_y0 + RES_HEAD
    marker_y1 = marker_y0 + l
    poly_y1 = marker_y1 + RES_HEAD
    top = poly_y1 + 0.2

    # body; Magic reports the marker's length as l
    drawing.box(cell, RES_IMPLANT[kind], 0, 0, implant_width, top)
    drawing.box(cell, "poly", x0, poly_y0, x1, poly_y1)
    drawing.box(cell, "poly_res", x0, marker_y0, x1, marker_y1)
    drawing.box(cell, "npc", x0 - 0.095, poly_y0 - 0.095, x1 + 0.095, poly_y1 + 0.095)
    drawing.box(cell, "psdm", x0 - 0.11, poly_y0 - 0.11, x1 + 0.11, poly_y1 + 0.11)

    # heads: the cut starts at the marker's edge
    pins = {}
    for terminal, cut_y0, metal_y0, metal_y1 in (("r0", marker_y0 - RES_CUT, 0, marker_y0 + 0.08),
                                                 ("r1", marker_y1, marker_y1 - 0.08, top)):
        drawing.box(cell, "licon", x0 + 0.08, cut_y0, x1 - 0.08, cut_y0 + RES_CUT)
        drawing.box(cell, "li", x0, cut_y0 - 0.08, x1, cut_y0 + RES_CUT + 0.08)
        for y in cut_origins(cut_y0, cut_y0 + RES_CUT, 0.17, 0.19):
            drawing.box(cell, "mcon", x0 + 0.09, y, x1 - 0.09, y + 0.17)
        pins[terminal] = [("met1", drawing.box(cell, "met1", x0, metal_y0, x1, metal_y1))]
    return Device(cell, pins)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the ilfd block")
    parser.add_argument("--out", default="build/gds/ilfd.gds")
    args = parser.parse_args(argv)
    drawing = Drawing()
    top = drawing.cell("ilfd")
    drawing.write(args.out)
    print(f"ilfd.py: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
