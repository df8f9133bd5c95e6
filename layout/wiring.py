#!/usr/bin/env python3
"""What the drawn wiring adds to the tanks, against the schematic.

    python3 layout/wiring.py nodes build/extracted/ilfd.merged.spice
    python3 layout/wiring.py codes SCHEMATIC_CORE_LOG EXTRACTED_CORE_LOG

nodes prints the extracted capacitance on each tank node (every capacitor of the merged extraction
that touches it, to any net). codes prints each bank code's frequency from two core bench logs, one on
the schematic and one on the extraction, and the extraction's shift in MHz and percent. The schematic
and the merged extraction write every device in the same form, so these capacitors are the whole
difference between the two.
"""

import re
import sys
from pathlib import Path

TANK_NODES = ("d_a", "g_a", "d_b", "g_b")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
CODE_LINE = re.compile(r"(?:^|\s)f_code(\d+)_([ab])_ghz = (\S+)\s*$")


class WiringError(Exception):
    pass


def farads(text, line):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)F?", text)
    if not match:
        raise WiringError(f"a capacitance that is not a number: {line!r}")
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except ValueError:
        raise WiringError(f"a capacitance that is not a number: {line!r}") from None


def node_capacitance(text, nodes=TANK_NODES):
    """farads of extracted capacitance on each node, and the capacitors counted"""
    if not re.search(r"^\.subckt\s", text, re.M | re.I):
        raise WiringError("no .subckt in the netlist")
    total = {node: 0.0 for node in nodes}
    counted = 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise WiringError(f"a capacitor without two nets and a value: {line!r}")
        a, b, value = words[1], words[2], farads(words[3], line)
        if a == b:
            continue
        for node in nodes:
            if node in (a, b):
                total[node] += value
                counted += 1
    missing = [node for node in nodes if total[node] == 0.0]
    if missing:
        raise WiringError(f"no capacitance on {', '.join(missing)}: not the drawn ilfd")
    return total, counted


def code_frequencies(text, source):
    """{code: {core: GHz}} from a core bench log"""
    found = {}
    for line in text.splitlines():
        match = CODE_LINE.search(line.strip())
        if match:
            try:
                value = float(match.group(3))
            except ValueError:
                raise WiringError(f"{source}: an unparsed figure: {line.strip()!r}") from None
            found.setdefault(int(match.group(1)), {})[match.group(2)] = value
    if not found:
        raise WiringError(f"{source}: no f_codeN_a_ghz figures")
    short = [code for code, cores in found.items() if set(cores) != {"a", "b"}]
    if short:
        raise WiringError(f"{source}: codes {short} lack a core's figure")
    return found


def code_shifts(schematic, extracted):
    """rows (code, schematic GHz, extracted GHz, shift MHz, shift %) of core a, the codes both hold"""
    codes = sorted(set(schematic) & set(extracted))
    if not codes:
        raise WiringError("the two logs share no bank code")
    rows = []
    for code in codes:
        before, after = schematic[code]["a"], extracted[code]["a"]
        rows.append((code, before, after, (after - before) * 1e3, 100 * (after - before) / before))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 2 and argv[0] == "nodes":
            path = Path(argv[1])
            if not path.is_file():
                raise WiringError(f"no netlist at {path}")
            total, counted = node_capacitance(path.read_text())
            for node, value in total.items():
                print(f"wiring_{node}_ff = {value * 1e15:.1f}")
            print(f"wiring_capacitors = {counted}")
        elif len(argv) == 3 and argv[0] == "codes":
            logs = []
            for name in argv[1:]:
                path = Path(name)
                if not path.is_file():
                    raise WiringError(f"no core bench log at {path}")
                logs.append(code_frequencies(path.read_text(), path))
            for code, before, after, shift, share in code_shifts(*logs):
                print(f"code {code:2d}: schematic {before:.4f} GHz, extracted {after:.4f} GHz, "
                      f"{shift:+.1f} MHz ({share:+.2f}%)")
        else:
            print("usage: wiring.py nodes NETLIST | wiring.py codes SCHEMATIC_LOG EXTRACTED_LOG", file=sys.stderr)
            return 2
    except WiringError as error:
        print(f"wiring.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
