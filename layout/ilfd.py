#!/usr/bin/env python3
"""The drawn ilfd: both Pierce cores, their injection devices and their banks, on SKY130 layers.

    $PYTHON_EXE layout/ilfd.py [--out build/gds/ilfd.gds] [--cell cap_bank|inj_gm|pierce_core|ilfd]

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
    "met4_label": (71, 5), "met5_label": (72, 5), "li_pin": (67, 16), "met1_pin": (68, 16), "met2_pin": (69, 16),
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

    def write(self, path, top=None):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        if top is not None:
            options.select_cell(top.cell_index())
        self.layout.write(str(path), options)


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

    # Magic extracts every finger as a device of its own and LVS merges them into one of
    # w = vm * w, so the schematic line is w=vm*w l wc=w vm (LVS reads w and m, the model wc and vm).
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


# vias between a metal and the one above: cut, size, spacing, enclosure (the larger of the two)
VIAS = {
    "li": ("mcon", 0.17, 0.19, 0.08),
    "met1": ("via", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.09),
    "met4": ("via4", 0.80, 0.80, 0.31),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
SIDES = ("top", "bottom", "left", "right")


def vias(drawing, cell, box, lower):
    """as many cuts from lower to the metal above as fit in box"""
    cut, size, space, enclosure = VIAS[lower]
    pitch = size + space
    columns = int((box.width() - 2 * enclosure + space) // pitch)
    rows = int((box.height() - 2 * enclosure + space) // pitch)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {cut} in {box}")
    x0 = snap(box.center().x - (columns * pitch - space) / 2)
    y0 = snap(box.center().y - (rows * pitch - space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            drawing.box(cell, cut, x, y, x + size, y + size)


def stack(drawing, cell, box, lower, upper):
    """metal on every layer from lower to upper over box, joined by vias"""
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        drawing.box(cell, METALS[index], box.left, box.bottom, box.right, box.top)
        if index < last:
            vias(drawing, cell, box, METALS[index])
    return box


def grow(box, width, height):
    """box widened about its centre to at least width by height"""
    x, y = box.center().x, box.center().y
    w, h = max(box.width(), width), max(box.height(), height)
    return db.DBox(snap(x - w / 2), snap(y - h / 2), snap(x + w / 2), snap(y + h / 2))


class Placed:
    """a device put into a cell: its frame there, its bounding box and its terminals"""

    def __init__(self, device, trans):
        self.device = device
        self.trans = trans

    def bbox(self):
        return self.device.bbox().transformed(self.trans)

    def pins(self, name):
        return [(layer, box.transformed(self.trans)) for layer, box in self.device.pins[name]]


def facing(device, wants):
    """the orientation (DCplxTrans at the origin) that turns each named terminal toward its side"""
    best = None
    for mirror in (False, True):
        for rotation in (0, 90, 180, 270):
            trans = db.DCplxTrans(1, rotation, mirror, 0, 0)
            frame = device.bbox().transformed(trans)
            score = 0.0
            for pin, side in wants.items():
                union = db.DBox()
                for _, box in device.pins[pin]:
                    union += box.transformed(trans)
                dx = (union.center().x - frame.center().x) / max(frame.width(), 1e-3)
                dy = (union.center().y - frame.center().y) / max(frame.height(), 1e-3)
                score += {"top": dy, "bottom": -dy, "right": dx, "left": -dx}[side]
            if best is None or score > best[0] + 1e-6:
                best = (score, trans)
    return best[1]


def size(device, orientation=None):
    frame = device.bbox().transformed(orientation or db.DCplxTrans())
    return frame.width(), frame.height()


def put(drawing, parent, device, x, y, orientation=None, anchor="lb"):
    """place device so that the anchor of its turned bounding box (l/c/r, b/c/t) sits at x, y"""
    orientation = orientation or db.DCplxTrans()
    frame = device.bbox().transformed(orientation)
    ax = {"l": frame.left, "c": frame.center().x, "r": frame.right}[anchor[0]]
    ay = {"b": frame.bottom, "c": frame.center().y, "t": frame.top}[anchor[1]]
    trans = db.DCplxTrans(snap(x - ax), snap(y - ay)) * orientation
    parent.insert(db.DCellInstArray(device.cell.cell_index(), trans))
    return Placed(device, trans)


def mirrored(orientation):
    """the same orientation flipped top to bottom"""
    return db.DCplxTrans(1, 0, True, 0, 0) * orientation


def land(drawing, cell, placed, pin, side, upper="met3", span=(0.0, 1.0), gap=0.35, length=0.7):
    """run a terminal out of its device past the named side on its own layer and stack vias up to
    upper there (side None: stack in place on the terminal); returns the landing box"""
    frame = placed.bbox()
    boxes = placed.pins(pin)
    if side == "auto":
        side = nearest_side(placed, pin)
    if side is None:
        layer, box = max(boxes, key=lambda item: item[1].area())
    else:
        key = {"top": lambda b: (round(b[1].top, 3), b[1].width()),
               "bottom": lambda b: (-round(b[1].bottom, 3), b[1].width()),
               "right": lambda b: (round(b[1].right, 3), b[1].height()),
               "left": lambda b: (-round(b[1].left, 3), b[1].height())}[side]
        layer, box = max(boxes, key=key)
    minimum = 2.0 if upper == "met5" else 0.5
    vertical = side in ("top", "bottom")
    if vertical or side is None:
        low, high = box.left, box.right
    else:
        low, high = box.bottom, box.top
    start = snap(low + span[0] * (high - low))
    end = snap(low + span[1] * (high - low))
    if side is None:
        inset = 0.1 if box.height() > minimum + 0.2 else 0.0
        landing = db.DBox(start, box.bottom + inset, end, box.top - inset)
        if min(landing.width(), landing.height()) < minimum - 1e-9:
            raise ValueError(f"{pin} of {placed.device.cell.name} too small to stack in place")
        return stack(drawing, cell, landing, layer, upper)
    if side == "top":
        edge = frame.top + gap
        drawing.box(cell, layer, start, box.top - min(box.height(), 0.2), end, edge)
        landing = grow(db.DBox(start, edge, end, edge + length), minimum, minimum)
        landing.move(0, edge - landing.bottom)
    elif side == "bottom":
        edge = frame.bottom - gap
        drawing.box(cell, layer, start, box.bottom + min(box.height(), 0.2), end, edge)
        landing = grow(db.DBox(start, edge - length, end, edge), minimum, minimum)
        landing.move(0, edge - landing.top)
    elif side == "right":
        edge = frame.right + gap
        drawing.box(cell, layer, box.right - min(box.width(), 0.2), start, edge, end)
        landing = grow(db.DBox(edge, start, edge + length, end), minimum, minimum)
        landing.move(edge - landing.left, 0)
    else:
        edge = frame.left - gap
        drawing.box(cell, layer, box.left + min(box.width(), 0.2), start, edge, end)
        landing = grow(db.DBox(edge - length, start, edge, end), minimum, minimum)
        landing.move(edge - landing.right, 0)
    return stack(drawing, cell, landing, layer, upper)


def nearest_side(placed, pin, sides=SIDES):
    """the side of the device's box nearest to a terminal"""
    frame = placed.bbox()
    gaps = []
    for _, box in placed.pins(pin):
        gaps += [(frame.top - box.top, "top"), (box.bottom - frame.bottom, "bottom"),
                 (box.left - frame.left, "left"), (frame.right - box.right, "right")]
    return min((gap, sides.index(side), side) for gap, side in gaps if side in sides)[2]


def plate_top(drawing, cell, placed, side="bottom", span=(0.4, 0.6), clear=1.0, down=True):
    """a mim's top plate brought out past its side on met4 and down to met3 clear of the plate"""
    frame = placed.bbox()
    box = max(placed.pins("c0"), key=lambda item: item[1].area())[1]
    if side == "bottom":
        x0 = snap(box.left + span[0] * box.width())
        x1 = snap(box.left + span[1] * box.width())
        x0, x1 = min(x0, snap((x0 + x1) / 2 - 0.3)), max(x1, snap((x0 + x1) / 2 + 0.3))
        end = frame.bottom - clear
        drawing.box(cell, "met4", x0, box.bottom + 0.1, x1, end)
        landing = db.DBox(x0, end - 0.5, x1, end)
    else:
        x0 = snap(box.left + span[0] * box.width())
        x1 = snap(box.left + span[1] * box.width())
        x0, x1 = min(x0, snap((x0 + x1) / 2 - 0.3)), max(x1, snap((x0 + x1) / 2 + 0.3))
        end = frame.top + clear
        drawing.box(cell, "met4", x0, box.top - 0.1, x1, end)
        landing = db.DBox(x0, end, x1, end + 0.5)
    if not down:
        return drawing.box(cell, "met4", x0, min(landing.bottom, box.top), x1, max(landing.top, box.bottom))
    return stack(drawing, cell, landing, "met3", "met4")


def plate_bottom(placed, at=0.5):
    """a mim's bottom plate as a landing for a met3 drop, at a fraction of its width"""
    box = max(placed.pins("c1"), key=lambda item: item[1].area())[1]
    x = snap(box.left + at * box.width())
    return db.DBox(x - 0.5, box.bottom, x + 0.5, box.top)


class Tracks:
    """horizontal met4 tracks, each joined by met3 drops from landings above or below it"""

    def __init__(self, drawing, cell, layer="met4", width=0.6):
        self.drawing = drawing
        self.cell = cell
        self.layer = layer
        self.width = width
        self.spans = {}
        self.joints = {}

    def add(self, key, y, x0=None, x1=None, width=None):
        self.spans[key] = [y, x0, x1, width or self.width]

    def y(self, key):
        return self.spans[key][0]

    def reach(self, key, x):
        span = self.spans[key]
        span[1] = x if span[1] is None else min(span[1], x)
        span[2] = x if span[2] is None else max(span[2], x)

    def drop(self, landing, key, width=None):
        """a met3 run from the landing to the track, with vias onto it"""
        y, _, _, track_width = self.spans[key]
        width = width or min(landing.width(), 1.0)
        x = landing.center().x
        x0, x1 = snap(x - width / 2), snap(x + width / 2)
        joint = db.DBox(x0, snap(y - track_width / 2), x1, snap(y + track_width / 2))
        self.drawing.box(self.cell, "met3", x0, min(landing.bottom, joint.bottom), x1,
                         max(landing.top, joint.top))
        # a joint next to one already made on this track shares its vias
        near = [old for old in self.joints.setdefault(key, []) if old.enlarged(0.5, 0.5).overlaps(joint)]
        if near:
            for old in near:
                bridge = old + joint
                self.drawing.box(self.cell, "met3", bridge.left, bridge.bottom, bridge.right, bridge.top)
        else:
            vias(self.drawing, self.cell, joint, "met3")
            self.joints[key].append(joint)
        self.reach(key, x0)
        self.reach(key, x1)
        return joint

    def draw(self, margin=0.0):
        for key, (y, x0, x1, width) in self.spans.items():
            if x0 is None:
                continue
            self.drawing.box(self.cell, self.layer, x0 - margin, y - width / 2, x1 + margin,
                             y + width / 2)


def sheet(drawing, cell, boxes, layer="met4", top="met5", margin=0.0, avoid=()):
    """one plate over the union of boxes, on layer and on the metal above; via4 keeps out of avoid
    (the mims' top plates), since Magic splits a mim contact under a via4"""
    union = db.DBox()
    for box in boxes:
        union += box
    union = db.DBox(snap(union.left - margin), snap(union.bottom - margin), snap(union.right + margin),
                    snap(union.top + margin))
    drawing.box(cell, layer, union.left, union.bottom, union.right, union.top)
    if top:
        drawing.box(cell, top, union.left, union.bottom, union.right, union.top)
        keep_out = [box.enlarged(0.5, 0.5) for box in avoid]
        count = 0
        y = snap(union.bottom + 0.31)
        while y + 0.8 <= union.top - 0.31 + 1e-9:
            x = snap(union.left + 0.31)
            while x + 0.8 <= union.right - 0.31 + 1e-9:
                cut = db.DBox(x, y, x + 0.8, y + 0.8)
                if not any(cut.overlaps(box) for box in keep_out):
                    drawing.box(cell, "via4", x, y, x + 0.8, y + 0.8)
                    count += 1
                x = snap(x + 1.6)
            y = snap(y + 1.6)
        if not count:
            raise ValueError(f"no room for via4 in the plate {union}")
    return union


def substrate_tap(drawing, cell, x0, x1, y):
    """a p+ tap row along y with its met1, tying the substrate to what the met1 meets"""
    drawing.box(cell, "tap", x0, y - 0.145, x1, y + 0.145)
    drawing.box(cell, "psdm", x0 - 0.18, y - 0.27, x1 + 0.18, y + 0.27)
    for x in cut_origins(x0 + 0.12, x1 - 0.12, 0.17, 0.17):
        drawing.box(cell, "licon", x, y - 0.085, x + 0.17, y + 0.085)
    drawing.box(cell, "li", x0 + 0.04, y - 0.085, x1 - 0.04, y + 0.085)
    for x in cut_origins(x0 + 0.12, x1 - 0.12, 0.17, 0.19):
        drawing.box(cell, "mcon", x, y - 0.085, x + 0.17, y + 0.085)
    return drawing.box(cell, "met1", x0, y - 0.145, x1, y + 0.145)


def tank_bus(drawing, cell, plates, x0, x1, height, avoid=()):
    """a met4 and met5 bus across the near side of a row of tank mims (the side toward y = 0),
    touching each top plate; only the bus is thick, so the plates' gaps carry no metal"""
    above = min(plate.center().y for plate in plates) > 0
    if above:
        y0 = min(plate.bottom for plate in plates)
        box = db.DBox(x0, y0, x1, y0 + height)
    else:
        y1 = max(plate.top for plate in plates)
        box = db.DBox(x0, y1 - height, x1, y1)
    return sheet(drawing, cell, [box], avoid=list(avoid) + list(plates))


def exit_down(drawing, cell, tracks, key, x, y_end, width=0.6):
    """a met2 run from track key at x down (or up) to y_end; returns the end box on met2"""
    joint = tracks.drop(db.DBox(snap(x - width / 2), tracks.y(key) - width / 2, snap(x + width / 2),
                                tracks.y(key) + width / 2), key, width)
    vias(drawing, cell, joint, "met2")
    return drawing.box(cell, "met2", joint.left, min(y_end, joint.bottom), joint.right,
                       max(y_end, joint.top))


# fixed pierce capacitors (xcd, xcg) as in the schematic, cut so the loaded, extracted cores clear
# 2.05 ghz at ss
PIERCE = 31.0
# bank bits: bit, mim side, switch width and fingers, rows the switch is folded into
BANK = [(3, 24.35, 256, 64, 4), (2, 17.25, 128, 32, 2), (1, 12.2, 64, 16, 1), (0, 8.65, 32, 8, 1)]
TRACK = 0.6
PITCH = 1.1
# tank buses: 8 um of met4 and met5 keep a row's 10 ma of rf current under 0.1 ohm a 40 um mim
BUS = 8.0
# tank leads from the 40x source and from m1, narrow since the tank sees their area: 4 um of met5
# carries the source's 4 ma, 8 um of met4 keeps m1's drain run near 0.1 ohm
LEAD = 4.0
M1_LEAD = 8.0
# supply rails: 5 um of met4 for the 4 ma a core draws
RAIL = 5.0
# a row's edge to its channel's nearest track; a mim's top-plate landing (1.0 to 1.5 out) fits
CLEAR = 2.1


def cap_bank(drawing, edge=0.0):
    """four switched pairs across the tank, the larger bits outward, y = 0 between d and g; the
    mims' boxes start edge or more from y = 0"""
    cell = drawing.cell("cap_bank")
    d_plates, g_plates, ports, exits, frames = [], [], {}, [], []
    tracks = Tracks(drawing, cell)
    x = 0.0
    rows = []
    for bit, side, width, fingers, fold in BANK:
        extra = {"rows": fold} if fold > 1 else {}
        row = {
            "cap_d": mim(drawing, f"xc{bit}d", side, side),
            "cap_g": mim(drawing, f"xc{bit}g", side, side),
            # switch q near 60 with the pair in series
            "switch": mosfet(drawing, f"xs{bit}", "nfet_01v8", width, 0.15, fingers, **extra),
            "res_d": resistor(drawing, f"xr{bit}d", "xhigh_po_0p35", 9),
            "res_g": resistor(drawing, f"xr{bit}g", "xhigh_po_0p35", 9),
            "inv_n": mosfet(drawing, f"xi{bit}n", "nfet_01v8", 0.5, 0.15),
            "inv_p": mosfet(drawing, f"xi{bit}p", "pfet_01v8", 1, 0.15),
        }
        rows.append((bit, row))

    # heights: switch row about y = 0, channels and resistors either side
    turn = {
        "switch": facing(rows[0][1]["switch"], {"d": "top", "s": "bottom"}),
        "res": facing(rows[0][1]["res_d"], {"r0": "left", "r1": "right"}),
        "inv": facing(rows[0][1]["inv_n"], {"d": "top", "s": "bottom"}),
    }
    row_half = max(max(size(row["switch"], turn["switch"])[1], size(row["inv_n"], turn["inv"])[1],
                       size(row["inv_p"], turn["inv"])[1]) for _, row in rows) / 2
    res_height = max(size(row["res_d"], turn["res"])[1] for _, row in rows)
    channel = 0.35 + 0.7 + 0.5 + 2 * PITCH
    res_bottom = row_half + channel
    res_top = res_bottom + res_height
    y_m = res_top + 0.5 + TRACK / 2
    cap_edge = max(y_m + TRACK / 2 + 1.5, edge)
    y_b = row_half + 0.35 + 0.7 + 0.5 + TRACK / 2
    y_n = y_b + PITCH
    tracks.add("VSS", -y_b)
    tracks.add("VDD", -y_n)

    for bit, _ in rows:
        tracks.add(f"b{bit}", y_b)
    for bit, row in rows:
        cap_w = size(row["cap_d"])[0]
        left = x + 1.2
        placed = {}
        placed["switch"] = put(drawing, cell, row["switch"], left, 0, turn["switch"], anchor="lc")
        sw = placed["switch"].bbox()
        placed["inv_n"] = put(drawing, cell, row["inv_n"], sw.right + 3.0, 0, turn["inv"], anchor="lc")
        placed["inv_p"] = put(drawing, cell, row["inv_p"], placed["inv_n"].bbox().right + 1.5, 0,
                              turn["inv"], anchor="lc")
        # resistors end past the driver, so the g side's feed passes it
        res_right = placed["inv_p"].bbox().right + 0.3
        res_right = max(res_right, left + size(row["res_d"], turn["res"])[0] + 1.1)
        placed["res_d"] = put(drawing, cell, row["res_d"], res_right, res_bottom, turn["res"], anchor="rb")
        placed["res_g"] = put(drawing, cell, row["res_g"], res_right, -res_bottom,
                              mirrored(turn["res"]), anchor="rt")
        content = res_right + 1.05 + 0.6 - x
        column_w = max(cap_w + 2.0, content)
        centre = x + column_w / 2
        placed["cap_d"] = put(drawing, cell, row["cap_d"], centre, cap_edge, anchor="cb")
        placed["cap_g"] = put(drawing, cell, row["cap_g"], centre, -cap_edge,
                              mirrored(db.DCplxTrans()), anchor="ct")
        tracks.add(f"m{bit}d", y_m)
        tracks.add(f"m{bit}g", -y_m)
        tracks.add(f"n{bit}", y_n)

        # middle nodes: plate, resistor and switch
        for half in "dg":
            key = f"m{bit}{half}"
            plate = max(placed[f"cap_{half}"].pins("c1"), key=lambda item: item[1].area())[1]
            tracks.drop(grow(db.DBox(plate.center().x, plate.center().y, plate.center().x,
                                     plate.center().y), 1.0, plate.height()), key, 1.0)
            tracks.drop(land(drawing, cell, placed[f"res_{half}"], "r0", "left"), key)
            tracks.drop(land(drawing, cell, placed[f"res_{half}"], "r1", "right"), f"n{bit}")
        # switch drains rise clear of the resistor's r0 landing
        r0_right = placed["res_d"].bbox().left - 0.35 + 0.5
        for pin, key in (("d", f"m{bit}d"), ("s", f"m{bit}g")):
            box = max(placed["switch"].pins(pin), key=lambda item: item[1].area())[1]
            x_drop = min(max(sw.center().x, r0_right + 1.0), box.right - 0.6)
            low = (x_drop - 0.5 - box.left) / box.width()
            high = (x_drop + 0.5 - box.left) / box.width()
            tracks.drop(land(drawing, cell, placed["switch"], pin, None, span=(low, high)), key)
        tracks.drop(land(drawing, cell, placed["switch"], "g", "left"), f"b{bit}")
        tracks.drop(land(drawing, cell, placed["switch"], "b", "right"), "VSS")

        # bit driver
        for kind, rail in (("inv_n", "VSS"), ("inv_p", "VDD")):
            tracks.drop(land(drawing, cell, placed[kind], "g", "top", span=(0.0, 0.3)), f"b{bit}")
            tracks.drop(land(drawing, cell, placed[kind], "d", "top", span=(0.7, 1.0)), f"n{bit}")
            tracks.drop(land(drawing, cell, placed[kind], "s", "bottom", span=(0.7, 1.0)), rail)
            tracks.drop(land(drawing, cell, placed[kind], "b", "bottom", span=(0.0, 0.3)), rail)

        exits.append((bit, x + 0.6))
        for name in ("cap_d", "cap_g"):
            frames.append(placed[name].bbox())
        d_plates += [box for _, box in placed["cap_d"].pins("c0")]
        g_plates += [box for _, box in placed["cap_g"].pins("c0")]
        x += column_w

    # bits leave on met2 under the g plates, the supply on met2 past the last column
    top = max(frame.top for frame in frames)
    bottom = min(frame.bottom for frame in frames)
    for bit, exit_x in exits:
        ports[f"b{bit}"] = [("met2", exit_down(drawing, cell, tracks, f"b{bit}", exit_x, bottom))]
    ports["VDD"] = [("met2", exit_down(drawing, cell, tracks, "VDD", x + 0.6, top))]
    x += 1.2
    for rail in ("VDD", "VSS"):
        tracks.reach(rail, 0.0)
        tracks.reach(rail, x)
    tracks.draw()
    y = tracks.y("VSS")
    ports["VSS"] = [("met4", db.DBox(0, y - TRACK / 2, x, y + TRACK / 2))]
    ports["d"] = [("met4", tank_bus(drawing, cell, d_plates, 0.0, x, BUS))]
    ports["g"] = [("met4", tank_bus(drawing, cell, g_plates, 0.0, x, BUS))]
    drawing.box(cell, "boundary", 0, bottom, x, top)
    for name, boxes in ports.items():
        layer, box = boxes[0]
        drawing.label(cell, layer, name, box.center().x, box.center().y)
    bank = Device(cell, ports)
    bank.edge = cap_edge
    return bank


WAYS = {"top": "up", "bottom": "down", "top-down": "down", "bottom-up": "up", "left": "up",
        "left-down": "down", "right": "up", "right-down": "down", "plate-up": "up",
        "plate-down": "down", "c1-up": "up", "c1-down": "down"}


class Rows:
    """devices in rows, a channel of met4 tracks above and below each; every terminal runs to the
    channel on its side and a net found in several channels is strapped on met3 past the rows' end.
    Between two rows at most one net shares a track, so runs from above and below never cross."""

    def __init__(self, drawing, cell, tracks, top, external=(), packed=(), shared=(), widths=None,
                 sink=(), name="", wide=()):
        self.wide = set(wide)  # nets whose runs take the landing's whole width
        self.name = name  # keeps this set's track keys apart from others' in the same cell
        self.drawing = drawing
        self.cell = cell
        self.tracks = tracks
        self.top = top
        self.external = set(external)
        self.packed = set(packed)  # nets whose runs lie apart, on one track height
        self.shared = set(shared)  # channels between mirrored rows, where every net shares a track
        self.widths = widths or {}
        self.sink = list(sink)  # nets put at the bottom of their channel
        self.rows = []
        self.placed = {}

    def row(self, x, entries, gap=3.0):
        """entries: (name, device, orientation, {pin: (net, way, span)}[, x])"""
        self.rows.append((x, entries, gap))

    def _nets(self, index, direction):
        nets = []
        for entry in self.rows[index][1]:
            for net, way, _ in entry[3].values():
                if WAYS[way] == direction and net not in self.external and net not in nets:
                    nets.append(net)
        return nets

    def build(self, center=None):
        """place the rows from the top down; center: the row whose middle is put on y = 0, or
        "middle" for the middle of the whole"""
        if center == "middle":
            self.top -= (self.top + self._layout(dry=True)[1]) / 2
        elif center is not None:
            self.top -= self._layout(dry=True)[0][center]
        self._layout(dry=False)

    def _layout(self, dry):
        count = len(self.rows)
        keys = {}
        middles = []
        y = self.top
        for index in range(count + 1):
            above = self._nets(index - 1, "down") if index > 0 else []
            below = self._nets(index, "up") if index < count else []
            shared = [net for net in above if net in below]
            if index not in self.shared:
                shared = shared[:1]
            order = ([(net, "a") for net in above if net not in shared] + [(net, "s") for net in shared]
                     + [(net, "b") for net in below if net not in shared])
            order.sort(key=lambda item: item[0] in self.sink)
            levels = []
            for net, part in order:
                if net in self.packed and any(level[0] == "packed" for level in levels):
                    continue
                levels.append(("packed" if net in self.packed else (net, part), self.widths.get(net, TRACK)))
            heights = {}
            y -= CLEAR
            previous = None
            for level, width in levels:
                y -= (previous / 2 + 0.5 + width / 2) if previous is not None else width / 2
                heights[level] = snap(y)
                previous = width
            if previous is not None:
                y -= previous / 2
            y -= CLEAR
            for net, part in order:
                key = f"{net}@{self.name}{index}{part}"
                if not dry:
                    self.tracks.add(key, heights["packed" if net in self.packed else (net, part)],
                                    width=self.widths.get(net, TRACK))
                keys.setdefault(net, []).append(key)
            if index == count:
                break
            x, entries, gap = self.rows[index]
            height = max(size(entry[1], entry[2])[1] for entry in entries)
            middles.append(y - height / 2)
            if not dry:
                for entry in entries:
                    name, device, orientation = entry[:3]
                    at = entry[4] if len(entry) > 4 else x
                    self.placed[name] = put(self.drawing, self.cell, device, at, y - height / 2,
                                            orientation, anchor="lc")
                    x = self.placed[name].bbox().right + gap
            y -= height
        if dry:
            return middles, y
        self.bottom = y
        self.keys = keys
        self.right = max(item.bbox().right for item in self.placed.values())
        return middles

    def wire(self):
        for index, (_, entries, _) in enumerate(self.rows):
            for entry in entries:
                for pin, (net, way, span) in entry[3].items():
                    self._wire(index, self.placed[entry[0]], pin, net, way, span)

    def key(self, index, net, direction):
        channel = index if direction == "up" else index + 1
        for part in ("s", "b" if direction == "up" else "a"):
            key = f"{net}@{self.name}{channel}{part}"
            if key in self.tracks.spans:
                return key
        raise KeyError(key)

    def _wire(self, index, placed, pin, net, way, span):
        direction = WAYS[way]
        key = net if net in self.external else self.key(index, net, direction)
        span = span or (0.0, 1.0)
        if way.startswith("plate"):
            landing = plate_top(self.drawing, self.cell, placed, "top" if direction == "up" else "bottom",
                                span)
        elif way.startswith("c1"):
            landing = plate_bottom(placed, sum(span) / 2)
        else:
            landing = land(self.drawing, self.cell, placed, pin, way.split("-")[0], span=span)
        self.tracks.drop(landing, key, landing.width() if net in self.wide else None)

    def join(self, x, pitch=1.2, ends=None):
        """strap every net's tracks together past the rows, from x rightward; ends maps a net to a y
        its strap runs on to (a port at an edge); returns each strap as a met3 box"""
        straps = {}
        ends = ends or {}
        for net, keys in self.keys.items():
            if len(keys) < 2 and net not in ends:
                continue
            ys = [self.tracks.y(key) for key in keys] + ([ends[net]] if net in ends else [])
            strap = db.DBox(snap(x - 0.3), snap(min(ys) - TRACK / 2), snap(x + 0.3), snap(max(ys) + TRACK / 2))
            for key in keys:
                self.tracks.drop(strap, key)
            straps[net] = strap
            x += pitch
        self.strap_end = x
        return straps


def fet_pins(d, g, s, b, span=((0.0, 0.4), (0.6, 1.0)), gate="left", body="right-down"):
    """a transistor turned drain up: drain out the top, source out the bottom, gate and body out the
    sides; drain and source runs pass the device apart"""
    return {"d": (d, "top", span[0]), "s": (s, "bottom", span[1]), "g": (g, gate, None),
            "b": (b, body, None)}


def resistor_turn(device, up, down):
    """upright with r0 toward up's side when its two tracks lie apart, across when they lie together"""
    if up == down:
        return facing(device, {"r0": "left", "r1": "right"})
    return facing(device, {"r0": "top" if up == "r0" else "bottom", "r1": "top" if up == "r1" else "bottom"})


def inj_gm(drawing, bar=None):
    """the injection switch across the tank with its gate bias, x = 0 on the core's side; bar is the
    tank bars' (bottom, top) above y = 0, mirrored below"""
    cell = drawing.cell("inj_gm")
    tracks = Tracks(drawing, cell)
    fet = lambda device: facing(device, {"d": "top", "s": "bottom"})
    device = {
        # switch across the tank, carries no dc since d and g share dc through the coil
        "xsw": mosfet(drawing, "xsw", "nfet_01v8", 72, 0.15, 12),
        "xrmd": resistor(drawing, "xrmd", "xhigh_po_0p35", 1.75),
        "xrmg": resistor(drawing, "xrmg", "xhigh_po_0p35", 1.75),
        "xrep": mosfet(drawing, "xrep", "nfet_01v8", 6, 0.15),
        "xr1": resistor(drawing, "xr1", "xhigh_po_0p35", 3.5),
        "xr2": resistor(drawing, "xr2", "xhigh_po_0p35", 3.5),
        "xser": mosfet(drawing, "xser", "pfet_01v8", 24, 0.15, 4),
        "xns": mosfet(drawing, "xns", "nfet_01v8", 8, 1, 2),
        "xpm": mosfet(drawing, "xpm", "pfet_01v8", 32, 1, 4),
        "xpr": mosfet(drawing, "xpr", "pfet_01v8", 32, 1, 4),
        "xpn": mosfet(drawing, "xpn", "pfet_01v8", 32, 1, 4),
        "xnd": mosfet(drawing, "xnd", "nfet_01v8", 8, 1, 2),
        "xrr": resistor(drawing, "xrr", "xhigh_po_0p35", 6),
        "xenp": mosfet(drawing, "xenp", "pfet_01v8", 1, 0.15),
        "xenn": mosfet(drawing, "xenn", "nfet_01v8", 0.5, 0.15),
        "xctm": mim(drawing, "xctm", 20, 20),
        "xcvb": mim(drawing, "xcvb", 10, 10),
        "xcin": mim(drawing, "xcin", 16, 16),
    }
    across = resistor_turn(device["xr1"], "both", "both")
    rows = Rows(drawing, cell, tracks, 0.0, external=("d", "g"))

    # the coupling and hold capacitors above, the switch and its bias in the middle, mirrors below
    switch_w = size(device["xsw"], fet(device["xsw"]))[0]
    sense_w = size(device["xrmd"], across)[0]
    start = 1.5 + switch_w + 3.0 + 2 * (sense_w + 3.0)
    rows.row(start, [
        ("xcin", device["xcin"], None, {"c1": ("x1", "c1-down", (0.5, 0.5))}),
        ("xcvb", device["xcvb"], None, {"c0": ("vb", "plate-down", (0.1, 0.3)), "c1": ("VSS", "c1-down", (0.8, 0.8))}),
    ])
    rows.row(start, [
        ("xctm", device["xctm"], None, {"c0": ("tm", "plate-down", (0.1, 0.3)), "c1": ("VSS", "c1-down", (0.8, 0.8))}),
    ])
    rows.row(1.5, [
        ("xsw", device["xsw"], fet(device["xsw"]),
         {"d": ("d", "top", (0.3, 0.7)), "s": ("g", "bottom", (0.3, 0.7)), "g": ("x", "right-down", None),
          "b": ("VSS", "left-down", None)}),
        ("xrmd", device["xrmd"], across, {"r0": ("d", "left", None), "r1": ("tm", "right", None)}),
        ("xrmg", device["xrmg"], across, {"r0": ("g", "left-down", None), "r1": ("tm", "right", None)}),
        ("xrep", device["xrep"], fet(device["xrep"]), fet_pins("vb", "vb", "tm", "VSS", body="right-down")),
        ("xr1", device["xr1"], across, {"r0": ("x1", "left", None), "r1": ("vb", "right", None)}),
        ("xr2", device["xr2"], resistor_turn(device["xr2"], "r1", "r0"),
         {"r0": ("x", "bottom", None), "r1": ("vb", "top", None)}),
        ("xser", device["xser"], fet(device["xser"]),
         {"d": ("x1", "top", (0.0, 0.4)), "s": ("x", "bottom", (0.6, 1.0)), "g": ("enb", "left-down", None),
          "b": ("VDD", "right-down", None)}),
        ("xns", device["xns"], fet(device["xns"]),
         {"d": ("tm", "top", (0.0, 0.4)), "s": ("VSS", "bottom", (0.6, 1.0)), "g": ("nd", "left-down", None),
          "b": ("VSS", "right-down", None)}),
        ("xpm", device["xpm"], fet(device["xpm"]),
         {"d": ("vb", "top", (0.0, 0.4)), "s": ("VDD", "bottom", (0.6, 1.0)), "g": ("pr", "left-down", None),
          "b": ("VDD", "right-down", None)}),
    ])
    rows.row(start, [
        ("xpr", device["xpr"], fet(device["xpr"]), fet_pins("pr", "pr", "VDD", "VDD", gate="left")),
        ("xpn", device["xpn"], fet(device["xpn"]), fet_pins("nd", "pr", "VDD", "VDD", gate="left")),
        ("xnd", device["xnd"], fet(device["xnd"]), fet_pins("nd", "nd", "VSS", "VSS", gate="left")),
        ("xrr", device["xrr"], resistor_turn(device["xrr"], "r0", "r1"),
         {"r0": ("pr", "top", None), "r1": ("VSS", "bottom", None)}),
        ("xenp", device["xenp"], fet(device["xenp"]), fet_pins("enb", "en", "VDD", "VDD", gate="left-down")),
        ("xenn", device["xenn"], fet(device["xenn"]), fet_pins("enb", "en", "VSS", "VSS", gate="left-down")),
    ])
    rows.build(center=2)
    placed = rows.placed
    ports = {}

    # tank bars beside the switch, in the core's tank plates' height when given
    switch = placed["xsw"].bbox()
    low, high = bar if bar else (switch.top + 8.0, switch.top + 13.0)
    bar_right = max(placed["xrmg"].bbox().right, placed["xrmd"].bbox().right) + 1.0
    for key, sign in (("d", 1), ("g", -1)):
        box = db.DBox(0.0, sign * low, bar_right, sign * high)
        tracks.add(key, box.center().y, 0.0, bar_right, box.height())
        stack(drawing, cell, box, "met4", "met5")
        ports[key] = [("met5", box)]
    rows.wire()

    # supplies and the enable reach the edges past the straps
    caps_top = max(placed[name].bbox().top for name in ("xctm", "xcvb", "xcin"))
    top = max(caps_top, high) + 1.0
    bottom = min(rows.bottom, -high) - 1.0
    straps = rows.join(rows.right + 1.5, ends={"VDD": top, "VSS": bottom, "en": bottom})
    for net in ("VDD", "VSS", "en"):
        strap = straps[net]
        edge = top if net == "VDD" else bottom
        ports[net] = [("met3", db.DBox(strap.left, edge - 0.6, strap.right, edge) if net == "VDD"
                       else db.DBox(strap.left, edge, strap.right, edge + 0.6))]
    lift = plate_top(drawing, cell, placed["xcin"], "top", (0.4, 0.6), clear=top - placed["xcin"].bbox().top,
                     down=False)
    ports["in"] = [("met4", db.DBox(lift.left, top - 0.6, lift.right, top))]
    tracks.draw()
    drawing.box(cell, "boundary", 0, bottom, rows.strap_end + 1.0, top)
    for name, boxes in ports.items():
        layer, box = boxes[0]
        drawing.label(cell, layer, name, box.center().x, box.center().y)
    return Device(cell, ports)


def insert(parent, device, x, y, orientation=None):
    """place a device (or a block cell) by its own origin"""
    trans = db.DCplxTrans(snap(x), snap(y)) * (orientation or db.DCplxTrans())
    parent.insert(db.DCellInstArray(device.cell.cell_index(), trans))
    return Placed(device, trans)


def strap(drawing, cell, tracks, keys, x, extra=(), width=0.6):
    """a met3 strap at x joining the tracks named, and running on to any y in extra"""
    ys = [tracks.y(key) for key in keys] + list(extra)
    box = db.DBox(snap(x - width / 2), snap(min(ys) - TRACK / 2), snap(x + width / 2), snap(max(ys) + TRACK / 2))
    for key in keys:
        tracks.drop(box, key, width)
    drawing.box(cell, "met3", box.left, box.bottom, box.right, box.top)
    return box


# tuning slices: slice, varactor fingers, well; trim slices likewise
TUNING = [(1, 50, "VSS"), (2, 35, "t2"), (3, 35, "t4"), (4, 35, "t6"), (5, 56, "t8")]
TRIM = [(0, 14, "VSS"), (1, 11, "t2"), (2, 9, "t6"), (3, 11, "t8")]
# the ladder from VDD down: t12 is VDD and t0 is VSS
LADDER = ["VDD"] + [f"t{k}" for k in range(11, 0, -1)] + ["VSS"]


def pierce_core(drawing):
    """one core about one d bus and one g bus, each with a row of coupling mims on either side: m1
    and the pierce capacitors at the outer edge (x = 0, where the coil lands), some slices and the
    bank in the middle band between the inner rows, the other slices' halves in a band beyond each
    outer row; bias above, ladder below"""
    cell = drawing.cell("pierce_core")
    tracks = Tracks(drawing, cell)
    fet = lambda device: facing(device, {"d": "top", "s": "bottom"})
    ports = {}

    # m1, 160 um for gm near 35 ms at 4 ma, in one row under the pierce capacitors
    m1 = mosfet(drawing, "xm1", "nfet_01v8", 160, 0.15, 80)
    pierce = {half: mim(drawing, f"xc{half}", PIERCE, PIERCE) for half in "dg"}

    # slices: resistor then varactor, in groups under their coupling mims
    slices = []
    for index, fingers, well in TUNING:
        slices.append((f"s{index}", f"xrs{index}", f"xv{index}", f"xcs{index}", 20, 0.25, fingers, well,
                       "vt", "xhigh_po_0p35", 3.5))
    for index, fingers, well in TRIM:
        slices.append((f"q{index}", f"xrq{index}", f"xvq{index}", f"xcq{index}", 14, 0.5, fingers, well,
                       "vqf", "xhigh_po_0p35", 3.5))
    made = {}
    for node, res, var, cap, side, length, fingers, well, feed, kind, res_l in slices:
        for half in "dg":
            made[res + half] = resistor(drawing, res + half, kind, res_l)
            made[var + half] = varactor(drawing, var + half, 2, length, fingers)
            made[cap + half] = mim(drawing, cap + half, side, side)
    upright = resistor_turn(made["xrs1d"], "r0", "r1")
    var_turn = facing(made["xv1d"], {"c0": "top", "c1": "bottom"})

    def half_row(chosen, x, half, toward):
        """one half of each slice from x on, its node toward the named side (its mim's)"""
        entries, groups = [], []
        for node, res, var, cap, side, length, fingers, well, feed, kind, res_l in chosen:
            start = x
            res_w = size(made[res + half], upright)[0]
            var_at = x + res_w + 3.0
            span = (0.02, min(0.3, 0.02 + 2.0 / size(made[var + half], var_turn)[0]))
            if toward == "top":
                entries += [(res + half, made[res + half], upright,
                             {"r0": (node + half, "top", None), "r1": (feed, "bottom", None)}, x),
                            (var + half, made[var + half], var_turn,
                             {"c0": (node + half, "top", span), "c1": (well, "left-down", None),
                              "b": ("VSS", "bottom", (0.45, 0.55))}, var_at)]
            else:
                entries += [(res + half, made[res + half], mirrored(upright),
                             {"r0": (node + half, "bottom", None), "r1": (feed, "top", None)}, x),
                            (var + half, made[var + half], mirrored(var_turn),
                             {"c0": (node + half, "bottom", span), "c1": (well, "left", None),
                              "b": ("VSS", "top", (0.45, 0.55))}, var_at)]
            x = var_at + size(made[var + half], var_turn)[0] + 3.0
            groups.append((node, cap, start, x - 3.0))
        return entries, groups, x

    # tuning slice 4 and the trim slices 1 to 3 in the middle band with m1 and the bank; the rest
    # in the outer bands, their d halves above the d bus and their g halves below the g bus
    inner_names = ("s4", "q1", "q2", "q3")
    inner_slices = [item for item in slices if item[0] in inner_names]
    outer_slices = [item for item in slices if item[0] not in inner_names]
    c0_left = 6.1
    m1_end = c0_left + size(m1, fet(m1))[0]
    x = m1_end + 3.0
    row_d, inner_groups, inner_end = half_row(inner_slices, x, "d", "top")
    row_g, _, _ = half_row(inner_slices, x, "g", "bottom")
    row_outer_d, outer_groups, outer_end = half_row(outer_slices, c0_left, "d", "bottom")
    row_outer_g, _, _ = half_row(outer_slices, c0_left, "g", "top")
    nodes = [node + half for node, *_ in slices for half in "dg"]
    band = Rows(drawing, cell, tracks, 0.0, packed=nodes, shared={1}, sink=["VSS"], widths={"VSS": 3.0})
    band.row(0, row_d)
    band.row(0, row_g)
    band.build(center="middle")

    # the bank ends the middle band, its mims level with the slices'
    bank = cap_bank(drawing, edge=band.top)
    edge = bank.edge
    bank_x = inner_end + 2.0
    bank_at = insert(cell, bank, bank_x, 0)
    bank_box = bank_at.bbox()

    # the buses lie past the tallest inner mim; every tank mim's plate overlaps a bus by 3 um, the
    # rows either side 1.16 um apart
    tallest = max([size(pierce["d"])[1], max(side for _, side, *_ in BANK) + 2 * MIM_PLATE]
                  + [size(made[cap + "d"])[1] for _, cap, _, _ in inner_groups])
    bus_y = snap(edge + tallest + 0.58)
    inner_edge, outer_edge = bus_y - 0.58, bus_y + 0.58

    # the pierce capacitors end flush with m1, so a smaller one leaves room at the outer edge and
    # never reaches the slices; its vss drop is placed from m1's drain, not from its own outline
    pierce_left = m1_end - size(pierce["d"])[0]
    if pierce_left < 4.7:
        raise ValueError("the pierce capacitors are wider than m1's row")
    placed = dict(band.placed)
    placed["xcd"] = put(drawing, cell, pierce["d"], pierce_left, inner_edge, anchor="lt")
    placed["xcg"] = put(drawing, cell, pierce["g"], pierce_left, -inner_edge, mirrored(db.DCplxTrans()),
                        anchor="lb")

    def lefts(groups, previous):
        """each coupling mim's left edge, centred over its slice and 2 um past the one before"""
        found = []
        for node, cap, start, end in groups:
            width = size(made[cap + "d"])[0]
            left = max((start + end) / 2 - width / 2, previous)
            found.append(left)
            previous = left + width + 2.0
            if previous > end + 3.0:
                raise ValueError(f"{cap}: no room over its slice")
        return found

    for (node, cap, start, end), left in zip(inner_groups, lefts(inner_groups, placed["xcd"].bbox().right + 2.0)):
        placed[cap + "d"] = put(drawing, cell, made[cap + "d"], left, inner_edge, anchor="lt")
        placed[cap + "g"] = put(drawing, cell, made[cap + "g"], left, -inner_edge, mirrored(db.DCplxTrans()),
                                anchor="lb")
    for (node, cap, start, end), left in zip(outer_groups, lefts(outer_groups, c0_left - 1.0)):
        placed[cap + "d"] = put(drawing, cell, made[cap + "d"], left, outer_edge, anchor="lb")
        placed[cap + "g"] = put(drawing, cell, made[cap + "g"], left, -outer_edge, mirrored(db.DCplxTrans()),
                                anchor="lt")
    outer_top = max(placed[cap + "d"].bbox().top for _, cap, _, _ in outer_groups)

    # the outer bands beyond the outer mim rows
    upper = Rows(drawing, cell, tracks, 0.0, packed=nodes, sink=["VSS"], widths={"VSS": 3.0}, name="dA")
    upper.row(0, row_outer_d)
    _, upper_span = upper._layout(dry=True)
    upper.top = snap(outer_top - upper_span)
    upper.build()
    lower = Rows(drawing, cell, tracks, snap(-outer_top), packed=nodes, sink=["VSS"], widths={"VSS": 3.0},
                 name="gA")
    lower.row(0, row_outer_g)
    lower.build()
    placed.update(upper.placed)
    placed.update(lower.placed)

    placed["xm1"] = put(drawing, cell, m1, c0_left, 0, fet(m1), anchor="lc")
    band.wire()
    upper.wire()
    lower.wire()

    def node_key(rows, net, channel):
        for key in rows.keys[net]:
            if f"@{rows.name}{channel}" in key:
                return key
        raise KeyError(net)

    for node, cap, start, end in inner_groups:
        tracks.drop(plate_bottom(placed[cap + "d"]), node_key(band, node + "d", 0))
        tracks.drop(plate_bottom(placed[cap + "g"]), node_key(band, node + "g", 2))
    for node, cap, start, end in outer_groups:
        tracks.drop(plate_bottom(placed[cap + "d"]), node_key(upper, node + "d", 1))
        tracks.drop(plate_bottom(placed[cap + "g"]), node_key(lower, node + "g", 0))
    spine = {net: key for net, keys in band.keys.items() for key in keys if key.endswith("@1s")}
    upper_feeds = {net: keys[0] for net, keys in upper.keys.items() if net not in nodes}
    lower_feeds = {net: keys[0] for net, keys in lower.keys.items() if net not in nodes}

    # m1: drain up into the d plate, gate out to the left on met5 down to the g bus, source and
    # body onto the spine's vss, which the pierce mims' bottom plates share
    m1_at = placed["xm1"]
    drain = land(drawing, cell, m1_at, "d", None, span=(0.03, 0.85))
    middle = snap(drain.center().x)
    riser = db.DBox(snap(middle - M1_LEAD / 2), drain.bottom, snap(middle + M1_LEAD / 2), drain.top)
    stack(drawing, cell, riser, "met3", "met4")
    top_plate = placed["xcd"].pins("c0")[0][1]
    if riser.left < top_plate.left or riser.right > top_plate.right or top_plate.bottom > edge + 0.5:
        raise ValueError("m1's drain riser misses the pierce capacitor's top plate")
    drawing.box(cell, "met4", riser.left, riser.bottom, riser.right, edge + 1.0)
    gate = land(drawing, cell, m1_at, "g", "left", upper="met5")
    m1_source = land(drawing, cell, m1_at, "s", None, span=(0.03, 0.85))
    tracks.drop(m1_source, spine["VSS"], m1_source.width())
    tracks.drop(land(drawing, cell, m1_at, "b", "bottom", span=(0.0, 0.1)), spine["VSS"])
    drop_x = snap(drain.right + 2.0)
    for half in "dg":
        plate = placed["xc" + half].pins("c1")[0][1]
        if drop_x + 1.0 > plate.right:
            raise ValueError("the pierce capacitor's vss drop falls off its bottom plate")
        tracks.drop(db.DBox(drop_x - 0.5, plate.bottom, drop_x + 0.5, plate.top), spine["VSS"])
    drawing.box(cell, "met5", gate.left, -bus_y, gate.right, gate.top)

    # bias above the upper band: the 40x source, its mirror and the gate low-pass
    top_devices = {
        # 40x source, 4 ma into the drain, lvt for headroom at the swing top
        "xps": mosfet(drawing, "xps", "pfet_01v8_lvt", 200, 0.5, 40),
        "xpd": mosfet(drawing, "xpd", "pfet_01v8_lvt", 5, 0.5),
        "xcpb": mim(drawing, "xcpb", 20, 20),
        "xnm": mosfet(drawing, "xnm", "nfet_01v8", 16, 1, 4),
        "xnd": mosfet(drawing, "xnd", "nfet_01v8", 8, 1, 2),
    }
    down = facing(top_devices["xps"], {"d": "bottom", "s": "top"})
    top_rows = Rows(drawing, cell, tracks, 0.0, external=("d",), widths={"VDD": RAIL}, name="top",
                    wide={"VDD"})
    top_rows.row(5.0, [
        ("xps", top_devices["xps"], down, {"s": ("VDD", "top", (0.6, 1.0)), "b": ("VDD", "top", (0.05, 0.3)),
                                            "g": ("pb", "left", None)}),
        ("xpd", top_devices["xpd"], fet(top_devices["xpd"]),
         {"d": ("pb", "top", (0.0, 0.4)), "g": ("pb", "left", None), "s": ("VDD", "bottom-up", (0.6, 1.0)),
          "b": ("VDD", "right", None)}),
        ("xcpb", top_devices["xcpb"], None, {"c0": ("pb", "plate-up", (0.1, 0.3)), "c1": ("VDD", "c1-up", (0.8, 0.8))}),
        ("xnm", top_devices["xnm"], fet(top_devices["xnm"]),
         {"d": ("pb", "top", (0.0, 0.4)), "g": ("ib", "left", None), "s": ("VSS", "bottom-up", (0.6, 1.0)),
          "b": ("VSS", "right", None)}),
        ("xnd", top_devices["xnd"], fet(top_devices["xnd"]),
         {"d": ("ib", "top", (0.0, 0.4)), "g": ("ib", "left", None), "s": ("VSS", "bottom-up", (0.6, 1.0)),
          "b": ("VSS", "right", None)}),
    ])
    _, bottom_y = top_rows._layout(dry=True)
    top_rows.top = upper.top + 3.2 - bottom_y
    top_rows.build()
    top_rows.wire()
    placed.update(top_rows.placed)
    # the source's drain reaches the d bus on met5, over the upper band's met4 tracks
    source = land(drawing, cell, placed["xps"], "d", None)
    middle = snap(source.center().x)
    riser = db.DBox(snap(middle - LEAD / 2), source.bottom, snap(middle + LEAD / 2), source.top)
    stack(drawing, cell, riser, "met3", "met4")
    pad = drawing.box(cell, "met4", riser.left, source.bottom - 2.0, riser.right, source.top)
    stack(drawing, cell, db.DBox(pad.left, pad.bottom, pad.right, pad.bottom + 2.0), "met4", "met5")
    drawing.box(cell, "met5", pad.left, bus_y, pad.right, pad.bottom + 2.0)
    top_edge = top_rows.top

    # ladder, vtune and trim entries and their mims in rows below the lower band
    low = {}
    for index in range(12):
        # bias ladder for the varactor wells, 15 ua
        low[f"xl{index}"] = resistor(drawing, f"xl{index}", "xhigh_po_0p35", 1.7)
    # vtune entry, 5 kohm and 2 pf stop 2 ghz passing between the cores
    low["xrt"] = resistor(drawing, "xrt", "high_po_0p35", 5.5)
    low["xrq"] = resistor(drawing, "xrq", "high_po_0p35", 5.5)
    for name, side in (("xct2", 20), ("xct4", 20), ("xct6", 20), ("xct8", 20), ("xctv", 32), ("xcqv", 20)):
        low[name] = mim(drawing, name, side, side)
    across = resistor_turn(low["xl0"], "both", "both")
    hold = lambda name, net: (name, low[name], None, {"c0": (net, "plate-up", (0.1, 0.3)),
                                                      "c1": ("VSS", "c1-down", (0.8, 0.8))})
    ladder = [(f"xl{index}", low[f"xl{index}"], across,
               {"r0": (LADDER[index], "top", None), "r1": (LADDER[index + 1], "top", None)})
              for index in range(12)]
    holds = [hold(name, net) for name, net in (("xct2", "t2"), ("xct4", "t4"), ("xct6", "t6"), ("xct8", "t8"))]
    entries = [("xrt", low["xrt"], across, {"r0": ("vtune", "top", None), "r1": ("vt", "top", None)}),
               hold("xctv", "vt"),
               ("xrq", low["xrq"], across, {"r0": ("vq", "top", None), "r1": ("vqf", "top", None)}),
               hold("xcqv", "vqf")]
    bottom_rows = Rows(drawing, cell, tracks, lower.bottom, widths={"VSS": RAIL}, sink=["VSS"], name="low")
    bottom_rows.row(5.0, ladder + entries[0:1] + entries[2:3])
    bottom_rows.row(5.0, holds + entries[1:2] + entries[3:4], gap=1.2)
    bottom_rows.build()
    bottom_rows.wire()
    placed.update(bottom_rows.placed)
    bottom_edge = bottom_rows.bottom

    # bottom band nets joined past its rows; vtune and vq run on to the bottom edge
    join_x = bottom_rows.right + 1.5
    straps = bottom_rows.join(join_x, ends={"vtune": bottom_edge, "vq": bottom_edge})
    for net in ("vtune", "vq"):
        box = straps[net]
        ports[net] = [("met3", db.DBox(box.left, bottom_edge, box.right, bottom_edge + 0.6))]

    # risers past the bands and the bank: vt, vqf and the taps from the ladder's tracks to every band
    corridor = max(outer_end, bank_box.right) + 1.5
    if bottom_rows.strap_end > corridor + 8 * 1.2:
        raise ValueError("the ladder's straps run into the riser corridor")
    x = max(corridor, bottom_rows.strap_end + 0.6)
    for net in ("vt", "vqf", "t2", "t4", "t6", "t8"):
        keys = [bottom_rows.keys[net][0]] + [found[net] for found in (lower_feeds, spine, upper_feeds)
                                             if net in found]
        strap(drawing, cell, tracks, keys, x)
        x += 1.2

    # the bank's bits: down past its g plates on met2, then right under them, one level a bit, and
    # down past the risers to the bottom edge; the outermost bit turns lowest and nearest
    exits = sorted(((bank_at.pins(f"b{bit}")[0][1], bit) for bit in range(4)), key=lambda item: item[0].left)
    below = bank_box.bottom - 0.5
    for order, (box, bit) in enumerate(exits):
        level = snap(below - (len(exits) - 1 - order) * 1.2)
        column = snap(x + order * 1.2)
        drawing.box(cell, "met2", box.left, level - 0.3, box.right, box.top)
        drawing.box(cell, "met2", box.left, level - 0.3, column + 0.3, level + 0.3)
        drawing.box(cell, "met2", column - 0.3, bottom_edge, column + 0.3, level + 0.3)
        ports[f"b{bit}"] = [("met2", db.DBox(column - 0.3, bottom_edge, column + 0.3, bottom_edge + 0.6))]
    x += len(exits) * 1.2

    # vss: a strap at the outer edge joins every band's and the bottom rail; vdd: one past the
    # bits joins the top rail and the ladder's top
    strap(drawing, cell, tracks, [top_rows.keys["VSS"][0], upper_feeds["VSS"], spine["VSS"], lower_feeds["VSS"]]
          + bottom_rows.keys["VSS"], 1.8, width=3.0)
    vdd_x = x + 1.0
    strap(drawing, cell, tracks, [top_rows.keys["VDD"][0]] + bottom_rows.keys["VDD"][:1], vdd_x, width=2.0)
    right = vdd_x + 2.0

    # the bank's vss onto the spine's, its vdd up to the rail
    vss_box = max(bank_at.pins("VSS"), key=lambda item: item[1].width())[1]
    jog = strap(drawing, cell, tracks, [spine["VSS"]], bank_x - 1.0, extra=[vss_box.center().y])
    drawing.box(cell, "met4", jog.left, vss_box.bottom, vss_box.left + 0.5, vss_box.top)
    vias(drawing, cell, db.DBox(jog.left, vss_box.bottom, jog.right, vss_box.top), "met3")
    vdd_box = bank_at.pins("VDD")[0][1]
    rail = tracks.y(top_rows.keys["VDD"][0])
    drawing.box(cell, "met2", vdd_box.left, vdd_box.bottom, vdd_box.right, rail)
    stack(drawing, cell, db.DBox(vdd_box.left, rail - 0.3, vdd_box.right, rail + 0.3), "met2", "met4")

    # ib leaves at the top edge
    ib_x = top_rows.right + 1.5
    ib_box = strap(drawing, cell, tracks, top_rows.keys["ib"], ib_x, extra=[top_edge - 0.3])
    ports["ib"] = [("met3", db.DBox(ib_box.left, top_edge - 0.6, ib_box.right, top_edge))]

    # every track reaches from the outer strap to the last of its runs; the rails span the core
    for key in [top_rows.keys["VSS"][0], upper_feeds["VSS"], spine["VSS"], lower_feeds["VSS"]] + bottom_rows.keys["VSS"]:
        tracks.reach(key, 0.3)
    for key in [top_rows.keys["VDD"][0]] + bottom_rows.keys["VDD"] + bottom_rows.keys["VSS"]:
        tracks.reach(key, 0.3)
        tracks.reach(key, right)
    tracks.draw()

    # tank buses from the outer edge to the core's end between the inner and outer mim rows; the
    # bank's own buses lie at its plates' near side and are joined to them by met4 and met5 over its
    # plates, without via4 (off the buses' grid)
    plates = {half: [box for name in ["xc" + half] + [cap + half for _, cap, _, _ in inner_groups + outer_groups]
                     for _, box in placed[name].pins("c0")] for half in "dg"}
    buses = {}
    for half, sign in (("d", 1), ("g", -1)):
        piece = bank_at.pins(half)[0][1]
        box = db.DBox(0.0, sign * bus_y - BUS / 2, right, sign * bus_y + BUS / 2)
        buses[half] = sheet(drawing, cell, [box], avoid=plates[half] + [piece])
        for layer in ("met4", "met5"):
            drawing.box(cell, layer, piece.left, min(piece.center().y, sign * bus_y), piece.right,
                        max(piece.center().y, sign * bus_y))
    ports["d"] = [("met5", db.DBox(0.0, buses["d"].bottom, 2.0, buses["d"].top))]
    ports["g"] = [("met5", db.DBox(0.0, buses["g"].bottom, 2.0, buses["g"].top))]
    ports["VDD"] = [("met4", db.DBox(0.3, rail - RAIL / 2, right, rail + RAIL / 2))]
    vss_rail = tracks.y(bottom_rows.keys["VSS"][-1])
    # substrate tap under the vss rail, by the ladder and the hold mims, met1 joined at the outer strap
    substrate_tap(drawing, cell, 0.3, right, vss_rail)
    stack(drawing, cell, db.DBox(0.3, vss_rail - 0.3, 3.3, vss_rail + 0.3), "met1", "met3")
    ports["VSS"] = [("met4", db.DBox(0.3, vss_rail - RAIL / 2, right, vss_rail + RAIL / 2))]
    drawing.box(cell, "boundary", 0, bottom_edge, right, top_edge)
    for name, boxes in ports.items():
        layer, box = boxes[0]
        at = (box.left + 1.0, box.center().y) if name in ("d", "g") else (box.center().x, box.center().y)
        drawing.label(cell, layer, name, *at)
    core = Device(cell, ports)
    core.ends = buses
    core.edge = edge
    core.bar = (bus_y - 4.0, bus_y + 4.0)
    return core


def ilfd(drawing):
    """both cores, injected in antiphase: core a with its injection at x = 0 outward, core b its
    mirror image, the injection cells back to back in the middle; shared inputs along the bottom"""
    cell = drawing.cell("ilfd")
    tracks = Tracks(drawing, cell)
    core = pierce_core(drawing)
    # the injection's tank bars sit on the low part of the core's tank plates
    inj = inj_gm(drawing, bar=(core.bar[0], core.bar[0] + 8.0))
    inj_x = core.bbox().right + 4.0
    axis = inj_x + inj.bbox().right + 2.0
    flip = db.DCplxTrans(1, 180, True, 0, 0)
    halves = {
        "a": (insert(cell, core, 0, 0), insert(cell, inj, inj_x, 0), "p", "cora"),
        "b": (insert(cell, core, 2 * axis, 0, flip), insert(cell, inj, 2 * axis - inj_x, 0, flip), "n", "corb"),
    }
    frame = halves["a"][0].bbox() + halves["b"][0].bbox()
    vdd = halves["a"][0].pins("VDD")[0][1]
    vss = halves["a"][0].pins("VSS")[0][1]
    left, right = frame.left, frame.right

    # supply rails across the block, the injection cells strapped onto them
    drawing.box(cell, "met4", left + 0.3, vdd.bottom, right - 0.3, vdd.top)
    drawing.box(cell, "met4", left + 0.3, vss.bottom, right - 0.3, vss.top)
    for core_at, inj_at, _, _ in halves.values():
        for net, rail in (("VDD", vdd), ("VSS", vss)):
            box = inj_at.pins(net)[0][1]
            run = db.DBox(box.left, min(box.bottom, rail.bottom + 0.2), box.right, max(box.top, rail.top - 0.2))
            drawing.box(cell, "met3", run.left, run.bottom, run.right, run.top)
            vias(drawing, cell, db.DBox(run.left, rail.bottom + 0.2, run.right, rail.top - 0.2), "met3")

    # tank plates bridged to the injection cells' bars
    for core_at, inj_at, _, _ in halves.values():
        for net in ("d", "g"):
            plate = core_at.device.ends[net].transformed(core_at.trans)
            bar = inj_at.pins(net)[0][1]
            x0 = plate.right - 1.0 if bar.left > plate.right else bar.right - 1.0
            x1 = bar.left + 1.0 if bar.left > plate.right else plate.left + 1.0
            sheet(drawing, cell, [db.DBox(x0, bar.bottom, x1, bar.top)], avoid=[plate, bar])

    # shared inputs on tracks below the cores, each labelled once at the bottom edge
    shared = ["vtune", "b0", "b1", "b2", "b3", "inj_en"]
    y = frame.bottom - CLEAR - TRACK / 2
    for net in shared:
        tracks.add(net, snap(y))
        y -= PITCH
    bottom = y + PITCH - TRACK / 2 - CLEAR
    for core_at, inj_at, _, _ in halves.values():
        tracks.drop(core_at.pins("vtune")[0][1], "vtune")
        for bit in range(4):
            box = core_at.pins(f"b{bit}")[0][1]
            stack(drawing, cell, box, "met2", "met3")
            tracks.drop(box, f"b{bit}")
        en = inj_at.pins("en")[0][1]
        drawing.box(cell, "met2", en.left, en.bottom, en.right, en.top)
        tracks.drop(en, "inj_en")
    labels = {}
    for index, net in enumerate(shared):
        x = axis + (index - (len(shared) - 1) / 2) * 1.2
        stub = db.DBox(snap(x - 0.3), bottom, snap(x + 0.3), bottom + 0.6)
        tracks.drop(stub, net)
        labels[net] = ("met3", stub)
    tracks.draw()

    # per-core ports: trim inputs at the bottom edge, bias and rx at the top, tank at the sides
    top = frame.top
    for side, (core_at, inj_at, polarity, bias) in halves.items():
        box = core_at.pins("vq")[0][1]
        drawing.box(cell, "met3", box.left, bottom, box.right, box.top)
        labels[f"vq_{polarity}"] = ("met3", db.DBox(box.left, bottom, box.right, bottom + 0.6))
        labels[f"ib_{bias}"] = core_at.pins("ib")[0]
        lift = grow(inj_at.pins("in")[0][1], 2.0, 2.0)
        stack(drawing, cell, lift, "met4", "met5")
        drawing.box(cell, "met5", lift.left, lift.bottom, lift.right, top)
        labels[f"rx_{polarity}"] = ("met5", db.DBox(lift.left, top - 2.0, lift.right, top))
        for net in ("d", "g"):
            layer, entry = core_at.pins(net)[0]
            at = entry.left + 1.0 if side == "a" else entry.right - 1.0
            labels[f"{net}_{side}"] = (layer, db.DBox(at - 0.5, entry.center().y - 0.5, at + 0.5, entry.center().y + 0.5))
    labels["VDD"] = ("met4", db.DBox(left + 0.3, vdd.bottom, left + 1.3, vdd.top))
    labels["VSS"] = ("met4", db.DBox(left + 0.3, vss.bottom, left + 1.3, vss.top))
    drawing.box(cell, "boundary", left, bottom, right, top)
    for name, (layer, box) in labels.items():
        drawing.label(cell, layer, name, box.center().x, box.center().y)
    return Device(cell, {name: [item] for name, item in labels.items()})


CELLS = {"cap_bank": cap_bank, "inj_gm": inj_gm, "pierce_core": pierce_core, "ilfd": ilfd}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the ilfd block")
    parser.add_argument("--out", default="build/gds/ilfd.gds")
    parser.add_argument("--cell", default="ilfd", choices=sorted(CELLS),
                        help="the cell written as top (a part alone, for checking)")
    args = parser.parse_args(argv)
    drawing = Drawing()
    top = CELLS[args.cell](drawing).cell
    drawing.write(args.out, top)
    print(f"ilfd.py: wrote {args.out} ({top.name}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
