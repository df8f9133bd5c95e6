#!/usr/bin/env python3
"""Malquad logic bench: cocotb cases closed around the plant model, and the reset test on Icarus."""

import argparse
import json
import math
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import run  # noqa: E402

SUITES = (("malquad_count", "test_count"), ("malquad_logic", "test_sequence"))


def need_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise SystemExit(f"logic bench: {', '.join(missing)} not found")


MISSES = ROOT / "tests" / "logic" / "misses.txt"


def read_misses(path=MISSES):
    """failing cases kept in the bench as listed misses: 'module.case  reason' a line"""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        case, _, reason = line.strip().partition(" ")
        if "." not in case or not reason.strip():
            raise SystemExit(f"logic bench: {path}:{number}: expected 'module.case  reason'")
        misses[case] = reason.strip()
    return misses


def bench(build):
    misses = read_misses()
    failures = 0
    for toplevel, module in SUITES:
        results = run.run_cocotb(build, toplevel, module, log_file=Path(build) / f"{module}.log")
        cases = run.read_results(results)
        if len(cases) != run.declared_cases(module):
            raise RuntimeError(f"{module}: {len(cases)} results for {run.declared_cases(module)} cases")
        for name, passed in cases:
            case = f"{module}.{name}"
            if case in misses:
                print(f"{case}: {'pass (a listed miss that now passes)' if passed else 'listed miss'}: {misses[case]}")
                continue
            print(f"{case}: {'pass' if passed else 'FAIL'}")
            failures += not passed
    unknowns = run.reset_unknowns(run.run_reset(build))
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


def finite(value):
    """whether value is a finite int or float, and not a bool"""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


GROUPS = {0: "none", 1: "one", 2: "both"}
TIMES = ("relock_pull_ns", "relock_order_ns", "relock_swap_ns")
# the lock run polls every 1 ns, so a part may end up to 1 ns after the relock it gates
POLL_NS = 1.0


def case_times(figures):
    """relock_ns and the parts' lists, checked against relock_cases; ValueError where one is missing or
    garbled"""
    lists = {}
    for field in ("relock_cases", "relock_ns", "relock_flips", *TIMES):
        if not isinstance(figures.get(field), list):
            raise ValueError(f"no list '{field}'")
        lists[field] = figures[field]
    count = len(lists["relock_ns"])
    short = [field for field, values in lists.items() if len(values) != count]
    if short:
        raise ValueError(f"{', '.join(short)} not {count} long like relock_ns")
    for field in ("relock_ns", *TIMES):
        for value in lists[field]:
            if value is not None and (not finite(value) or value < 0):
                raise ValueError(f"{field} holds {value!r}, not a time")
    for flips in lists["relock_flips"]:
        if flips is not None and (type(flips) is not int or flips not in GROUPS):
            raise ValueError(f"relock_flips holds {flips!r}, not 0, 1 or 2")
    for name in lists["relock_cases"]:
        if not isinstance(name, str):
            raise ValueError(f"relock_cases holds {name!r}, not a name")
    return lists


def set_by(relock, flips, pull, swap):
    """the part that ends last among those the relock waits for: the cores' pull-in and the output swap"""
    if relock is None:
        return None
    if flips not in GROUPS:
        raise ValueError(f"a relocked case with {flips!r} cores flipped")
    if pull is None or pull > relock + POLL_NS or (swap is not None and swap > relock + POLL_NS):
        raise ValueError(f"parts pull-in {pull}, swap {swap} against relock {relock} ns")
    if flips == 1 and swap is None:
        raise ValueError("one core flipped and swap_q never changed")
    return "swap" if swap is not None and swap >= pull else "pull-in"


def relock_worst(figures):
    """per case the part that sets the relock, and the worst relock of each group by cores flipped"""
    lists = case_times(figures)
    cases = list(zip(lists["relock_cases"], lists["relock_ns"], lists["relock_flips"], *(lists[t] for t in TIMES)))
    parts = [set_by(relock, flips, pull, swap) for _, relock, flips, pull, _, swap in cases]
    unclassified = sum(flips is None for _, _, flips, *_ in cases)
    worst = {}
    for flips, group in GROUPS.items():
        members = [(case, part) for case, part in zip(cases, parts) if case[2] == flips]
        missed = sum(case[1] is None for case, _ in members)
        entry = {"cases": len(members), "missed": missed, "relock_ns": None, "case": None, "set_by": None,
                 "pull_ns": None, "order_ns": None, "swap_ns": None}
        if members and not missed and not unclassified:
            (name, relock, _, pull, order, swap), part = max(members, key=lambda member: member[0][1])
            entry.update(relock_ns=relock, case=name, set_by=part, pull_ns=pull, order_ns=order, swap_ns=swap)
        worst[group] = entry
    return parts, worst, unclassified


def print_worst(worst, unclassified):
    for group, entry in worst.items():
        line = f"relock, {group} flipped: {entry['cases']} cases, {entry['missed']} without relock"
        if entry["relock_ns"] is not None:
            parts = ", ".join(f"{label} {'none' if entry[key] is None else f'{entry[key]:g} ns'}"
                              for label, key in (("pull-in", "pull_ns"), ("order read", "order_ns"),
                                                 ("swap", "swap_ns")))
            line += f", worst {entry['relock_ns']:g} ns set by {entry['set_by']} ({parts}) at {entry['case']}"
        print(line)
    if unclassified:
        print(f"relock: {unclassified} cases with no flip count, so no group has a worst")


def lock(build, params, f_in, out):
    if not Path(params).is_file():
        raise SystemExit(f"logic bench: no parameter file {params}")
    out = Path(out).resolve()
    if out.exists():
        out.unlink()
    env = {"MALQUAD_PARAMS": str(Path(params).resolve()), "MALQUAD_F_IN": repr(float(f_in)),
           "MALQUAD_LOCK_JSON": str(out)}
    results = run.run_cocotb(build, "malquad_logic", "test_lock", extra_env=env,
                             log_file=Path(build) / "test_lock.log")
    cases = run.read_results(results)
    try:
        figures = json.loads(out.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"logic bench: the lock run wrote no figures ({error})")
    if not figures.get("complete"):
        raise SystemExit(f"logic bench: the lock run stopped before its end; see {out}")
    try:
        parts, worst, unclassified = relock_worst(figures)
    except ValueError as error:
        raise SystemExit(f"logic bench: {out} is garbled: {error}") from None
    figures.update(relock_set_by=parts, relock_worst=worst, relock_unclassified=unclassified)
    out.write_text(json.dumps(figures, indent=1) + "\n")
    # a case that did not lock is a figure of the run (null), not a failure of the bench
    print(f"cold lock {figures['cold_lock_us']} us, relock {figures['relock_ns']} ns")
    print_worst(worst, unclassified)
    verdicts = ", ".join(f"{name} {'pass' if passed else 'miss'}" for name, passed in cases)
    print(f"lock run cases: {verdicts}")


def read_cold(path):
    """the cold-lock cases' figures, checked; ValueError where the file is missing, incomplete or garbled"""
    try:
        figures = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"no figures in {path} ({error})") from None
    if not isinstance(figures, dict) or figures.get("complete") is not True:
        raise ValueError("the cases stopped before their end")
    cases = figures.get("cases")
    if not isinstance(cases, list) or not cases:
        raise ValueError("no cases")
    for case in cases:
        if not isinstance(case, dict):
            raise ValueError(f"a case is {case!r}")
        f_in, counted, bank, cold = (case.get(key) for key in ("f_in_hz", "counted", "bank", "cold_lock_us"))
        if not finite(f_in) or f_in <= 0:
            raise ValueError(f"f_in_hz holds {f_in!r}, not a frequency")
        if not isinstance(counted, list) or not all(type(code) is int and 0 <= code <= 15 for code in counted):
            raise ValueError(f"counted holds {counted!r}, not bank codes")
        if type(bank) is not int or not 0 <= bank <= 15:
            raise ValueError(f"bank {bank!r} is not a code")
        if cold is not None:
            if not finite(cold) or cold <= 0:
                raise ValueError(f"cold_lock_us holds {cold!r}, not a time")
            cycles = case.get("time_cycles")
            if type(cycles) is not int or cycles <= 0:
                raise ValueError(f"time_cycles holds {cycles!r}, not a count")
        elif not isinstance(case.get("note"), str) or not case["note"]:
            raise ValueError(f"no time and no reason at {f_in} Hz")
    return cases


def cold(build, params, inputs):
    """a cold lock on a parameter set at each input; prints each case's codes and time, and cold_lock_us,
    the slowest, only where every case locked"""
    if not Path(params).is_file():
        raise SystemExit(f"logic bench: no parameter file {params}")
    if not inputs:
        raise SystemExit("logic bench: no input frequency for the cold-lock cases")
    out = Path(build).resolve() / "cold.json"
    out.unlink(missing_ok=True)
    env = {"MALQUAD_PARAMS": str(Path(params).resolve()), "MALQUAD_F_INS": ",".join(repr(float(f)) for f in inputs),
           "MALQUAD_COLD_JSON": str(out)}
    run.run_cocotb(build, "malquad_logic", "test_cold", extra_env=env, log_file=Path(build) / "test_cold.log")
    try:
        cases = read_cold(out)
    except ValueError as error:
        raise SystemExit(f"logic bench: the cold-lock cases: {error}") from None
    if len(cases) != len(inputs):
        raise SystemExit(f"logic bench: {len(cases)} cold-lock cases for {len(inputs)} inputs")
    print(f"cold lock cases on {params}")
    for case in cases:
        time = "no lock: " + case["note"] if case["cold_lock_us"] is None else \
            f"{case['cold_lock_us']:.2f} us, TIME {case['time_cycles']} cycles"
        print(f"{case['f_in_hz'] / 1e9:.4f} GHz: codes counted {', '.join(map(str, case['counted']))}, "
              f"kept code {case['bank']}; {time}")
    missed = [case for case in cases if case["cold_lock_us"] is None]
    if missed:
        print(f"cold lock: not reached at {len(missed)} inputs, so no figure")
        return
    slowest = max(cases, key=lambda case: case["cold_lock_us"])
    print(f"slowest at {slowest['f_in_hz'] / 1e9:.4f} GHz")
    print(f"count_windows = {len(slowest['counted'])}")
    print(f"time_cycles = {slowest['time_cycles']}")
    print(f"cold_lock_us = {slowest['cold_lock_us']:.4g}")


def frequencies(text):
    """input frequencies in Hz from 'F1,F2,...' or 'LOW:HIGH:STEP', all within 3.9 to 4.1 GHz"""
    try:
        if ":" in text:
            low, high, step = (float(part) for part in text.split(":"))
            if not step > 0 or high < low:
                raise ValueError
            count = int(round((high - low) / step))
            found = [low + k * step for k in range(count + 1)]
            if abs(found[-1] - high) > 1e-6 * step:
                raise ValueError
        else:
            found = [float(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}': expected F1,F2,... or LOW:HIGH:STEP in Hz") from None
    if any(not 3.9e9 - 1 <= f <= 4.1e9 + 1 for f in found):
        raise argparse.ArgumentTypeError(f"'{text}': an input lies outside 3.9 to 4.1 GHz")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--keep", metavar="DIR", help="build in DIR and keep it")
    commands = parser.add_subparsers(dest="command")
    lock_parser = commands.add_parser("lock", help="cold-lock and relock times on a parameter set")
    lock_parser.add_argument("--params", required=True)
    lock_parser.add_argument("--f-in", required=True, type=float)
    lock_parser.add_argument("--json", required=True)
    cold_parser = commands.add_parser("cold", help="one cold lock on a parameter set, its time and codes counted")
    cold_parser.add_argument("--params", required=True)
    cold_parser.add_argument("--f-in", required=True, type=frequencies,
                             help="inputs in Hz, F1,F2,... or LOW:HIGH:STEP")
    args = parser.parse_args()
    need_tools()

    with tempfile.TemporaryDirectory(prefix="malquad_logic_") as scratch:
        build = Path(args.keep or scratch)
        build.mkdir(parents=True, exist_ok=True)
        try:
            if args.command == "lock":
                lock(build, args.params, args.f_in, args.json)
            elif args.command == "cold":
                cold(build, args.params, args.f_in)
            else:
                bench(build)
        except SystemExit:
            raise
        except Exception as error:
            raise SystemExit(f"logic bench: {type(error).__name__}: {error}") from None


if __name__ == "__main__":
    main()
