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
    if count < 1:
        raise ValueError(f"no room for a {size} um cut in {stop - start:.3f} um")
    margin = (stop - start - count * size - (count - 1) * space) / 2
    first = snap(start + int(margin / GRID + 1e-9) * GRID)
    return [snap(first + index * (size + space)) for index in range(count)]


# implant of the channel, implant of the tap, low threshold
MOS_KINDS = {"nfet_01v8": ("nsdm", "psdm", False), "pfet_01v8": ("psdm", "nsdm", False),
             "pfet_01v8_lvt": ("psdm", "nsdm", True)}


def mosfet(drawing, name, kind, w, l, nf=1, rows=1):
    """fingers w/nf wide with shared diffusion, sources and drains on met2 buses, gate on a met1
    bus, body tap row on met1; rows > 1 folds the fingers into rows mirrored in pairs, which share
    gate straps and tap rows, joined by vertical straps at the sides"""
    implant, tap_implant, low_vt = MOS_KINDS[kind]
    finger = snap(w / nf)
    if nf % rows or abs(finger * nf - w) > 1e-6:
        raise ValueError(f"{name}: w={w} nf={nf} rows={rows} gives no whole finger on the grid")
    per_row = nf // rows
    cell = drawing.cell(name)

    # strips between gates hold a licon 0.055 from either gate (licon.11); end strips keep 0.045
    # beyond the licon (licon.5a) and the 0.25 overhang of the gate (poly.7)
    end = 0.27
    pitch = snap(l + 0.28)
    width = snap(2 * end + per_row * l + (per_row - 1) * 0.28)
    centres = [0.13] + [snap(end + k * pitch - 0.14) for k in range(1, per_row)] + [snap(width - 0.13)]
    gates = [snap(end + k * pitch) for k in range(per_row)]

    # strip metal stops 0.08 over the diffusion, 0.14 short of the gate bus, and grows downward
    # on narrow fingers until both met2 buses fit
    strip_top = snap(finger + 0.08)
    strip_bottom = min(-0.08, snap(strip_top - 0.72))
    bus = min(1.0, max(0.26, snap((strip_top - strip_bottom - 0.26) / 2)))

    # tap row 0.3 under the diffusion (difftap.3), its met1 0.14 under the strips
    tap_top = min(-0.30, snap(strip_bottom - 0.08))
    tap_bottom = snap(tap_top - 0.41)
    tap_mid = snap((tap_top + tap_bottom) / 2)

    # poly contacts 0.25 over the diffusion (licon.14, and licon.9 from a pfet's psdm); strap and
    # gate bus are symmetric about the contacts, so mirrored rows can share them
    gate_licon = snap(finger + 0.25)
    strap = (snap(gate_licon - 0.08), snap(gate_licon + 0.25))
    gate_bus = (snap(gate_licon - 0.03), snap(gate_licon + 0.2))
    gate_mid = snap(gate_licon + 0.085)
    first_gate, last_gate = gates[0] + l / 2, gates[-1] + l / 2

    # folded rows leave room for a 0.3 strap and 0.14 of space at either side
    folded = rows > 1
    margin = 0.55 if folded else 0.3
    left, right = -margin, snap(width + margin)
    inner_left, inner_right = (left + 0.44, right - 0.44) if folded else (left, right)

    licons = cut_origins(0.06, finger - 0.06, 0.17, 0.17)
    li_span = (licons[0] - 0.08, licons[-1] + 0.25)
    mcons = cut_origins(max(li_span[0], strip_bottom + 0.06), min(li_span[1], strip_top - 0.06), 0.17, 0.19)
    low_bus = (snap(strip_bottom + 0.03), snap(strip_bottom + 0.03 + bus))
    high_bus = (snap(strip_top - 0.03 - bus), snap(strip_top - 0.03))
    low_vias = cut_origins(low_bus[0] + 0.055, low_bus[1] - 0.055, 0.15, 0.17)
    high_vias = cut_origins(high_bus[0] + 0.055, high_bus[1] - 0.055, 0.15, 0.17)
    spans = {"s": (left, inner_right), "d": (inner_left, right)}

    half = snap(gate_mid - tap_mid)
    pins = {"d": [], "g": [], "s": [], "b": []}
    shared = set()
    for row in range(rows):
        sign = -1 if row % 2 else 1
        base = (row + row % 2) * half

        def put(layer, x0, y0, x1, y1):
            return drawing.box(cell, layer, x0, base + sign * (y0 - tap_mid), x1, base + sign * (y1 - tap_mid))

        # diffusion and fingers
        put("diff", 0, 0, width, finger)
        put(implant, -0.125, -0.125, width + 0.125, finger + 0.125)
        for x in gates:
            put("poly", x, -0.13, x + l, strap[0])

        # source and drain strips; odd rows swap the nets of strips and buses, so an even count of
        # rows gives source and drain the same diffusion and the same neighbours
        low, high = ("d", "s") if row % 2 else ("s", "d")
        vias = {low: low_vias, high: high_vias}
        for index, x in enumerate(centres):
            net = "sd"[(index + row) % 2]
            for y in licons:
                put("licon", x - 0.085, y, x + 0.085, y + 0.17)
            put("li", x - 0.085, li_span[0], x + 0.085, li_span[1])
            for y in mcons:
                put("mcon", x - 0.085, y, x + 0.085, y + 0.17)
            put("met1", x - 0.13, strip_bottom, x + 0.13, strip_top)
            for y in vias[net]:
                put("via", x - 0.075, y, x + 0.075, y + 0.15)
        pins[low].append(("met2", put("met2", spans[low][0], low_bus[0], spans[low][1], low_bus[1])))
        pins[high].append(("met2", put("met2", spans[high][0], high_bus[0], spans[high][1], high_bus[1])))

        # gate strap and bus, once for a pair of rows
        key = ("g", round(base + sign * half, 3))
        if key not in shared:
            shared.add(key)
            put("poly", first_gate - 0.135, strap[0], last_gate + 0.135, strap[1])
            put("npc", first_gate - 0.185, gate_licon - 0.1, last_gate + 0.185, gate_licon + 0.27)
            for x in gates:
                put("licon", x + l / 2 - 0.085, gate_licon, x + l / 2 + 0.085, gate_licon + 0.17)
                put("mcon", x + l / 2 - 0.085, gate_licon, x + l / 2 + 0.085, gate_licon + 0.17)
            put("li", first_gate - 0.165, gate_licon, last_gate + 0.165, gate_licon + 0.17)
            pins["g"].append(("met1", put("met1", left, gate_bus[0], inner_right, gate_bus[1])))

        # tap row, likewise
        key = ("b", round(base, 3))
        if key not in shared:
            shared.add(key)
            put("tap", 0, tap_bottom, width, tap_top)
            put(tap_implant, -0.125, tap_bottom - 0.125, width + 0.125, tap_top + 0.125)
            for x in cut_origins(0.12, width - 0.12, 0.17, 0.17):
                put("licon", x, tap_bottom + 0.12, x + 0.17, tap_top - 0.12)
            put("li", 0.04, tap_bottom + 0.12, width - 0.04, tap_top - 0.12)
            for x in cut_origins(0.12, width - 0.12, 0.17, 0.19):
                put("mcon", x, tap_bottom + 0.12, x + 0.17, tap_top - 0.12)
            tap_left = inner_left if rows > 2 else left
            pins["b"].append(("met1", put("met1", tap_left, tap_bottom + 0.06, right, tap_top - 0.06)))

    # side straps: sources and gates on the left, drains and taps on the right
    sides = {"s": ("met2", left), "g": ("met1", left), "d": ("met2", right - 0.3), "b": ("met1", right - 0.3)}
    for net, (layer, x) in sides.items():
        boxes = [box for _, box in pins[net]]
        if len(boxes) > 1:
            bottom, top = min(box.bottom for box in boxes), max(box.top for box in boxes)
            pins[net].append((layer, drawing.box(cell, layer, x, bottom, x + 0.3, top)))

    # well 0.18 or more around the taps and diffusion, threshold implant over every gate
    extent = cell.dbbox()
    if kind.startswith("pfet"):
        drawing.box(cell, "nwell", -0.3, extent.bottom - 0.06, width + 0.3, extent.top + 0.06)
    if low_vt:
        drawing.box(cell, "lvtn", -0.25, extent.bottom, width + 0.25, extent.top)
    return Device(cell, pins)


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
        for at in cut_origins(lo, hi, cut, pitch - cut):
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
