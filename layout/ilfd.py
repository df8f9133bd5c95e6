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
