#!/usr/bin/env python3
"""Joins the parallel fingers of Magic's flat extraction into one device each.

    python3 layout/merge_fingers.py build/extracted/ilfd.spice build/extracted/ilfd.merged.spice

Magic writes every gate finger as a device of its own (1770 in ilfd against the schematic's 230), which
made a 5.5 ns core run take over 20 CPU minutes. Fingers on the same nets are exactly parallel in a
capacitance-only extraction, so each group becomes one device: a mosfet with its total w, nf fingers
and summed junctions (drain and source may swap from finger to finger), a varactor as the schematic
writes it: w the total gate width, wc the finger's width and vm the finger count. m would repeat one
mismatch draw over every finger, where the kit's vm scales the draw for the device's area. The kit
model's fixed 0.15 fF from gate and well to the body comes once a device, as in the schematic's rows,
so the schematic and the joined extraction differ only by the drawn wiring. The wiring capacitors and
every other line are kept as they are.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")
VARACTOR = "sky130_fd_pr__cap_var_lvt"


class NetlistError(Exception):
    pass


def parameters(words, line):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"a parameter without a value: {line!r}")
        try:
            values[key] = float(value)
        except ValueError:
            raise NetlistError(f"a parameter that is not a number: {line!r}") from None
    return values


def is_device(line):
    words = line.split()
    return bool(words) and words[0].upper().startswith("X")


def number(value):
    return f"{value:.6g}"


def merge(text):
    """the netlist with each group of parallel fingers as one device; returns (text, before, after)"""
    lines = text.splitlines()
    if not any(line.startswith(".subckt") for line in lines) or not any(line.startswith(".ends") for line in lines):
        raise NetlistError("no .subckt ... .ends in the netlist")
    groups = OrderedDict()
    kept = []
    before = 0
    for line in lines:
        if not is_device(line):
            kept.append(line)
            continue
        words = line.split()
        model_at = next((i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if model_at is None:
            raise NetlistError(f"a device without a kit model: {line!r}")
        before += 1
        model, nodes, values = words[model_at], words[1:model_at], parameters(words[model_at + 1:], line)
        if MOS.match(model):
            if len(nodes) != 4 or not {"w", "l", "ad", "as", "pd", "ps"} <= values.keys():
                raise NetlistError(f"a mosfet without four nets and w, l, ad, as, pd, ps: {line!r}")
            drain, gate, source, body = nodes
            key = (model, frozenset((drain, source)), gate, body, values["w"], values["l"])
            group = groups.setdefault(key, {"name": words[0], "model": model, "nodes": nodes, "fingers": 0,
                                            "area": {}, "perimeter": {}, "w": values["w"], "l": values["l"]})
            for node, area, perimeter in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
                group["area"][node] = group["area"].get(node, 0.0) + area
                group["perimeter"][node] = group["perimeter"].get(node, 0.0) + perimeter
            group["fingers"] += 1
            kept.append(key)
        elif model == VARACTOR:
            if len(nodes) != 3 or values.keys() != {"w", "l"}:
                raise NetlistError(f"a varactor without three nets and w, l alone: {line!r}")
            key = (model, tuple(nodes), values["w"], values["l"])
            group = groups.setdefault(key, {"name": words[0], "model": model, "nodes": nodes, "fingers": 0,
                                            "w": values["w"], "l": values["l"]})
            group["fingers"] += 1
            kept.append(key)
        else:
            kept.append(line)
    out = []
    written = set()
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        if item in written:
            continue
        written.add(item)
        group = groups[item]
        name, model, nodes, count = group["name"], group["model"], group["nodes"], group["fingers"]
        if model == VARACTOR:
            out.append(f"{name} {' '.join(nodes)} {model} w={number(group['w'] * count)} l={number(group['l'])} "
                       f"wc={number(group['w'])} vm={count}")
            continue
        drain, gate, source, body = nodes
        if drain == source:
            raise NetlistError(f"{name}: drain and source on one net ({drain})")
        out.append(f"{name} {drain} {gate} {source} {body} {model} w={number(group['w'] * count)} "
                   f"l={number(group['l'])} nf={count} ad={number(group['area'][drain])} "
                   f"as={number(group['area'][source])} pd={number(group['perimeter'][drain])} "
                   f"ps={number(group['perimeter'][source])}")
    return "\n".join(out) + "\n", before, sum(1 for line in out if is_device(line))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        if not source.is_file():
            raise NetlistError(f"no extracted netlist at {source}")
        text, before, after = merge(source.read_text())
    except NetlistError as error:
        print(f"merge_fingers.py: error: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge_fingers.py: wrote {target} ({before} devices as {after})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
