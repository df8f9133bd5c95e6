#!/usr/bin/env python3
"""Malquad logic bench: cocotb cases closed around the plant model, and the reset test on Icarus."""

import argparse
import json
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
    # a case that did not lock is a figure of the run (null), not a failure of the bench
    print(f"cold lock {figures['cold_lock_us']} us, relock {figures['relock_ns']} ns")
    verdicts = ", ".join(f"{name} {'pass' if passed else 'miss'}" for name, passed in cases)
    print(f"lock run cases: {verdicts}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--keep", metavar="DIR", help="build in DIR and keep it")
    commands = parser.add_subparsers(dest="command")
    lock_parser = commands.add_parser("lock", help="cold-lock and relock times on a parameter set")
    lock_parser.add_argument("--params", required=True)
    lock_parser.add_argument("--f-in", required=True, type=float)
    lock_parser.add_argument("--json", required=True)
    args = parser.parse_args()
    need_tools()

    with tempfile.TemporaryDirectory(prefix="malquad_logic_") as scratch:
        build = Path(args.keep or scratch)
        build.mkdir(parents=True, exist_ok=True)
        try:
            if args.command == "lock":
                lock(build, args.params, args.f_in, args.json)
            else:
                bench(build)
        except SystemExit:
            raise
        except Exception as error:
            raise SystemExit(f"logic bench: {type(error).__name__}: {error}") from None


if __name__ == "__main__":
    main()
