"""Icarus builds and runs for the logic bench."""

import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))


def run_cocotb(build_dir, toplevel, module, testcase=None, extra_env=None, log_file=None):
    """run one cocotb module; returns the results file"""
    runner = get_runner("icarus")
    build = Path(build_dir).resolve() / toplevel
    runner.build(sources=SOURCES, hdl_toplevel=toplevel, build_dir=build, timescale=("1ns", "1ps"),
                 build_args=["-g2012"], always=True,
                 log_file=None if log_file is None else Path(log_file).with_suffix(".build.log"))
    results = build / f"results_{module}.xml"
    if results.exists():
        results.unlink()
    env = {"PYTHONPATH": os.pathsep.join([str(HERE), os.environ.get("PYTHONPATH", "")])}
    env.update(extra_env or {})
    runner.test(test_module=module, hdl_toplevel=toplevel, testcase=testcase, build_dir=build, test_dir=HERE,
                results_xml=str(results), extra_env=env, seed=1, log_file=log_file)
    return results


def read_results(path):
    """(name, passed) for every test case in a cocotb results file"""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no results file {path}")
    tree = ElementTree.parse(path)
    cases = []
    for case in tree.iter("testcase"):
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        cases.append((case.get("name"), not failed))
    if not cases:
        raise ValueError(f"{path} holds no test case")
    return cases


def declared_cases(module):
    """the number of cocotb tests a module declares"""
    return (HERE / f"{module}.py").read_text().count("@cocotb.test()")


def run_reset(build_dir):
    """compile and run the reset testbench; returns its output"""
    build = Path(build_dir).resolve() / "reset"
    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", str(HERE / "reset_tb.sv"),
                    *map(str, SOURCES)], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, cwd=build)
    return done.stdout


def reset_unknowns(output):
    found = re.findall(r"^reset_unknowns = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("the reset testbench printed no single reset_unknowns line")
    return int(found[0])
