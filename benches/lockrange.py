#!/usr/bin/env python3
"""Lock range and pull of the direct-injection cores at each corner, temperature end and input
amplitude, from benches/lockrange.sp"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "lockrange.sp"
DRAIN_DECK = ROOT / "benches" / "lockrange_drain.sp"

# corners of the locked limits, with their resistor and capacitor corners
CORNERS = {
    "tt": {"vdd": 1.8, "rescap": "typical", "params": "nom"},
    "ss": {"vdd": 1.71, "rescap": "high", "params": "high"},
    "ff": {"vdd": 1.89, "rescap": "low", "params": "low"},
}
AMPLITUDES = (0.2, 0.6)
POINTS = ([("tt", 27, ain) for ain in AMPLITUDES]
          + [(corner, temp, ain) for corner in CORNERS for temp in (-40, 125) for ain in AMPLITUDES])

# first probes at -+0.5 and 1.5 spans about a guessed middle (the pull of the first runs); the guess
# only places the probes. Later passes cut each edge's bracket to thirds (fifths once one edge is
# done) until both are within EDGE_STEP_MHZ, so a span of 40 or 52 MHz needs three more passes
SPAN_HZ = {0.2: 40e6, 0.6: 52e6}
GUESS_HZ = {"tt": -20e6, "ss": 10e6, "ff": -50e6}
FIGURES = ("f_free_ghz", "rx_vppd", "lock_low_mhz", "lock_high_mhz", "lockrange_mhz", "pull_mhz",
           "edge_step_mhz", "quad_ab_deg", "probe_passes")
EDGE_STEP_MHZ = 2.0
ONE_SIDED_MIN_MHZ = 30
SPREAD_MAX = 2.0


class BenchError(Exception):
    pass


def kit_header(corner, temp):
    """the kit's sections for the corner's process, resistors and capacitors, taken from $PDK_ROOT"""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set: the kit is taken from $PDK_ROOT")
    kit = "$PDK_ROOT/sky130A/libs.tech/combined"
    if not (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous").is_dir():
        raise BenchError("the kit's combined models are missing under $PDK_ROOT")
    spec = CORNERS[corner]
    rescap = f"res_{spec['rescap']}__cap_{spec['rescap']}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{corner}.spice",
             f".include {kit}/continuous/parameters_res_{spec['params']}.spice",
             f".include {kit}/continuous/parameters_cap_{spec['params']}.spice"]
    lines += [f".include {kit}/continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{corner}.spice",
              f".include {kit}/corners/{corner}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice",
              f".include {kit}/rescap/{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={spec['vdd']}"]
    return "\n".join(lines) + "\n"


def point_deck(text, corner, temp, ain, rundir):
    """the plain deck with the point's models, temperature, supply, amplitude and first probes"""
    replaced = text
    rules = [
        (r"^\.temp 27\n", ""),
        (r"^\.param vdd=1\.8\n", ""),
        (r"^\.lib .*sky130\.lib\.spice tt\n", kit_header(corner, temp)),
        (r"^\.param ain=0\.2\n", f".param ain={ain}\n"),
        (r"^\.param lrspan=\S+\n", f".param lrspan={SPAN_HZ[ain]:g}\n"),
        (r"^\.param lrcentre=\S+\n", f".param lrcentre={GUESS_HZ[corner]:g}\n"),
        (r"^\.param lrstep=\S+\n", f".param lrstep={EDGE_STEP_MHZ * 1e6:g}\n"),
    ]
    for pattern, value in rules:
        replaced, count = re.subn(pattern, lambda _: value, replaced, flags=re.M)
        if count != 1:
            raise BenchError(f"{DECK.name}: expected one line matching {pattern!r}, found {count}")
    cells = os.path.relpath(ROOT / "cells", rundir)
    return replaced.replace(".include ../cells/", f".include {cells}/")


def figures_of(log):
    found = {}
    for match in re.finditer(r"^([a-z_0-9]+) = (.*)$", log, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable figure line: {match.group(0)}") from None
    return found


def log_errors(log):
    """the lines that fail a run; a rejected newton step that overflows the kit varactor's cosh is
    recovered by gmin stepping and does not"""
    return [line for line in log.splitlines() if line.lower().startswith("error")
            and not re.match(r"^Error: \S+ out of range for cosh$", line.strip())]


def run_deck(text, rundir):
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / "lockrange.sp"
    deck.write_text(text)
    start = time.monotonic()
    with open(rundir / "ngspice.log", "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, stdout=stream,
                                stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    log = (rundir / "ngspice.log").read_text(errors="replace")
    errors = log_errors(log)
    if result.returncode != 0 or errors:
        raise BenchError(f"{rundir.name}: ngspice exit {result.returncode}; "
                         f"{'; '.join(errors) or log.strip().splitlines()[-1:]}")
    return figures_of(log), minutes


def run_point(point, rundir):
    corner, temp, ain = point
    folder = rundir / f"{corner}_{temp}_{ain}"
    text = point_deck(DECK.read_text(), corner, temp, ain, folder)
    figures, minutes = run_deck(text, folder)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"{folder.name}: the deck printed no {', '.join(missing)}")
    figures["minutes"] = minutes
    return figures


def check_edges(name, figures):
    """an edge read from a bracket wider than EDGE_STEP_MHZ is too coarse to judge the spread"""
    step = figures["edge_step_mhz"]
    if not 0 < step <= EDGE_STEP_MHZ + 1e-6:
        raise BenchError(f"{name}: an edge's bracket is {step:.2f} MHz after {figures['probe_passes']:.0f} "
                         f"passes, not within {EDGE_STEP_MHZ:g} MHz")


def parse_points(text):
    points = []
    for item in text.split(","):
        try:
            corner, temp, ain = item.split(":")
            point = (corner, int(temp), float(ain))
        except ValueError:
            raise BenchError(f"a point is corner:temp:ain, not {item!r}") from None
        if corner not in CORNERS or point[2] not in SPAN_HZ:
            raise BenchError(f"unknown corner or amplitude in {item!r}")
        points.append(point)
    return points


def least_and_spread(rows):
    """the point with the least one-sided range, and the largest range over the least"""
    if not rows:
        raise BenchError("no point was measured")
    least = min(rows, key=lambda point: rows[point]["lockrange_mhz"])
    most = max(rows[point]["lockrange_mhz"] for point in rows)
    low = rows[least]["lockrange_mhz"]
    return least, (most / low if low > 0 else float("inf"))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--points", help="corner:temp:ain,... (default every point)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--rundir", default=str(ROOT / "build" / "lockrange"))
    parser.add_argument("--drain", action="store_true", help="also run the drain-injection case at tt")
    args = parser.parse_args()
    try:
        points = parse_points(args.points) if args.points else list(POINTS)
        rundir = Path(args.rundir).resolve()
        rows, failures = {}, []
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            if args.drain:
                drain = pool.submit(run_drain, rundir / "drain")
            futures = {point: pool.submit(run_point, point, rundir) for point in points}
            for point, future in futures.items():
                try:
                    rows[point] = future.result()
                    check_edges("_".join(map(str, point)), rows[point])
                except BenchError as error:
                    failures.append(str(error))
            if args.drain:
                try:
                    drain_figures = drain.result()
                except BenchError as error:
                    failures.append(str(error))
                    drain_figures = None
    except BenchError as error:
        print(f"lockrange.py: error: {error}", file=sys.stderr)
        return 2

    print("corner  temp  ain   f_free    rx    low     high    one-sided  pull    step   B-A     passes  minutes")
    print("        C     Vppd  GHz       Vppd  MHz     MHz     MHz        MHz     MHz    deg")
    for (corner, temp, ain), row in rows.items():
        print(f"{corner:6}  {temp:4}  {ain:.1f}   {row['f_free_ghz']:.4f}  {row['rx_vppd']:.2f}  "
              f"{row['lock_low_mhz']:6.1f}  {row['lock_high_mhz']:6.1f}  {row['lockrange_mhz']:9.1f}  "
              f"{row['pull_mhz']:6.1f}  {row['edge_step_mhz']:5.1f}  {row['quad_ab_deg']:6.2f}  "
              f"{row['probe_passes']:6.0f}  {row['minutes']:7.1f}")
    if args.drain and drain_figures:
        offset = drain_figures["drain_offset_mhz"]
        held = " / ".join(str(int(drain_figures[f"drain_lock_{side}"])) for side in ("low", "mid", "high"))
        print(f"drain injection, tt 27 C, {drain_figures['drain_ain']:.1f} Vppd: locked at -{offset:.1f} / 0 / "
              f"+{offset:.1f} MHz: {held} ({drain_figures['minutes']:.1f} minutes)")
    for message in failures:
        print(f"failed: {message}")
    if rows:
        least, ratio = least_and_spread(rows)
        smallest = rows[least]["lockrange_mhz"]
        print(f"least one-sided range {smallest:.1f} MHz at {least[0]} {least[1]} C {least[2]} Vppd, at least "
              f"{ONE_SIDED_MIN_MHZ}: {'met' if smallest >= ONE_SIDED_MIN_MHZ else 'missed'}")
        print(f"spread {ratio:.2f}:1, at most {SPREAD_MAX:g}:1: {'met' if ratio <= SPREAD_MAX else 'missed'}")
        nominal = rows.get(("tt", 27, 0.2))
        if nominal:
            print(f"configured pull offset (tt, 27 C, 0.2 Vppd): {nominal['pull_mhz']:.1f} MHz")
    return 1 if failures else 0


def run_drain(rundir):
    rundir.mkdir(parents=True, exist_ok=True)
    text = DRAIN_DECK.read_text()
    text = text.replace(".include ../cells/", f".include {os.path.relpath(ROOT / 'cells', rundir)}/")
    figures, minutes = run_deck(text, rundir)
    names = ("drain_ain", "drain_offset_mhz", "drain_lock_low", "drain_lock_mid", "drain_lock_high")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"drain case: the deck printed no {', '.join(missing)}")
    figures["minutes"] = minutes
    return figures


if __name__ == "__main__":
    sys.exit(main())
