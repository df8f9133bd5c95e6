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


def varactor(drawing, name, w, l, vm):
    """sky130_fd_pr__cap_var_lvt as vm gate fingers of w x l in one row, pins c0 (gate), c1 (well)
    and b (substrate)"""
    if vm < 1 or w < 1.0 or l < 0.18:
        raise ValueError(f"varactor {name}: w={w} l={l} vm={vm} is outside varac.1 and varac.2")
    cell = drawing.cell(name)
    cut, pitch_licon, pitch_mcon = 0.17, 0.34, 0.36
    gate_space = 0.25  # tap contact to varactor gate (licon.10), not the 0.055 of a mosfet
    pitch = l + 2 * gate_space + cut
    length = 0.06 + vm * pitch + cut + 0.06
    pins = {}

    def cuts(layer, lo, hi, pitch, x0=None, y0=None):
        """a row (x0 None) or column of cuts centred in [lo, hi]"""
        count = int((hi - lo + pitch - cut) / pitch + 1e-9)
        start = lo + (hi - lo - (count * pitch - (pitch - cut))) / 2
        for index in range(count):
            at = snap(start + index * pitch)
            if x0 is None:
                drawing.box(cell, layer, at, y0, at + cut, y0 + cut)
            else:
                drawing.box(cell, layer, x0, at, x0 + cut, at + cut)

    # Magic extracts every finger as a device of its own and netgen merges them into one of
    # w = vm * w, so the schematic line that matches is w l m=vm (the kit's vm is not read).
    # Magic's full rules mark each gate as an uncontacted tap (licon.16), the kit's own
    # generated varactor too.
    # n+ tap in nwell, gate fingers across it
    drawing.box(cell, "tap", 0, 0, length, w)
    for finger in range(vm):
        x = 0.06 + cut + gate_space + finger * pitch
        drawing.box(cell, "poly", x, -0.13, x + l, w + 0.48)

    # well contacts between the fingers, on li, mcon and met1 down to the c1 bus
    for column in range(vm + 1):
        x = 0.06 + column * pitch
        # licon.7: 0.12 of tap in y, as the end columns have only 0.06 in x
        cuts("licon", 0.12, w - 0.12, pitch_licon, x0=x)
        drawing.box(cell, "li", x, 0.04, x + cut, w - 0.04)
        cuts("mcon", 0.12, w - 0.12, pitch_mcon, x0=x)
        drawing.box(cell, "met1", x - 0.03, -0.27, x + cut + 0.03, w - 0.06)
    pins["c1"] = [("met1", drawing.box(cell, "met1", 0, -0.27, length, 0.02))]

    # gate bar with its contacts, clear of the tap by licon.14
    first, last = 0.06 + cut + gate_space, 0.06 + cut + gate_space + (vm - 1) * pitch + l
    drawing.box(cell, "poly", first, w + 0.15, last, w + 0.48)
    cuts("licon", first + 0.08, last - 0.08, pitch_licon, y0=w + 0.23)
    drawing.box(cell, "npc", first - 0.02, w + 0.13, last + 0.02, w + 0.50)
    drawing.box(cell, "li", first, w + 0.23, last, w + 0.40)
    cuts("mcon", first + 0.03, last - 0.03, pitch_mcon, y0=w + 0.23)
    pins["c0"] = [("met1", drawing.box(cell, "met1", first, w + 0.17, last, w + 0.46))]

    # varac.5: nwell 0.15 around all the gate poly
    drawing.box(cell, "nwell", -0.18, -0.28, length + 0.18, w + 0.63)
    # implants out to the well's sides, so that copies abutted on the same well merge (nsdm.1)
    drawing.box(cell, "nsdm", -0.18, -0.125, length + 0.18, w + 0.58)

    # substrate tap, 0.13 below the well (diff/tap.11) and 0.135 above the edge for a well below
    drawing.box(cell, "tap", 0, -0.70, length, -0.41)
    cuts("licon", 0.12, length - 0.12, pitch_licon, y0=-0.64)
    drawing.box(cell, "li", 0.04, -0.64, length - 0.04, -0.47)
    cuts("mcon", 0.12, length - 0.12, pitch_mcon, y0=-0.64)
    drawing.box(cell, "psdm", -0.18, -0.835, length + 0.18, -0.285)
    pins["b"] = [("met1", drawing.box(cell, "met1", 0, -0.70, length, -0.41))]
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
