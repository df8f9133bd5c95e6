#!/usr/bin/env python3
"""Quadrature bench of Malquad: the duty and quadrature trims as the logic runs them, every decision
the transistor comparator's, then the four rising-edge spacings at the final codes.

    python3 benches/quad.py            under signoff (corner, sample and ain from its environment)
    python3 benches/quad.py --corner ss --ain 0.2 --rundir build/quad

Figures are printed as 'name = number'; any failed simulation or measurement exits non-zero.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import quaddeck  # noqa: E402
import quadmeasure  # noqa: E402
import waves  # noqa: E402
from corner import BenchError, Setup, deck_head  # noqa: E402
from ngspice import run_ngspice  # noqa: E402
from trimsearch import SEL_DUTY_I, SEL_DUTY_Q, SEL_QUAD, Search, SearchError  # noqa: E402
from tuning import tuning  # noqa: E402

ERRORS = (BenchError, waves.WaveError, SearchError)

# the first run starts cold and lasts until the injection bias, the bank's switch nodes and core b's
# pull-in have settled; each later run starts its slow nodes at the last run's means and the cores at
# the last run's phases
T_COLD = 40e-9
T_TRIAL = 12e-9
T_MEASURE = 20e-9
# the window a run keeps: its last periods, for the spacings and the detector's replay
T_KEPT = 3e-9
# the nodes that settle slowly after the cores start and that no code moves: the injection switches'
# bias and gate coupling, the cores' varactor ladders, tuning slices and bias, the bank's switch nodes
SLOW_NODES = (r"^v\(xilfd\.xinj[ab]\.(x|x1|vb|tm|pr|nd)\)$|^v\(xilfd\.xcore[ab]\.(t\d+|vt|s\d[dg]|pb)\)$|"
              r"^v\(xilfd\.xcore[ab]\.xbank\.(m\d[dg]|n\d)\)$")
# the tuning slices and their feed sit at vtune on average
ON_VTUNE = r"xcore[ab]\.(vt|s\d[dg])$"


def fail(message):
    print(f"quad.py: error: {message}", file=sys.stderr)
    sys.exit(2)


def logged(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.M)
    if not match:
        raise BenchError(f"the run printed no {name}")
    return float(match.group(1))


class Point:
    """one corner, sample and input amplitude: core runs kept by their codes, each the start of the
    next, and the detector's decisions on their phases"""

    def __init__(self, setup, ain, bank):
        self.setup = setup
        self.ain = ain
        self.vdd = setup.spec["vdd"]
        self.period = 2 / setup.spec["f_in"]
        self.bank = bank
        self.core_head = deck_head(setup, "malquad quadrature bench, cores")
        self.decision_head = deck_head(setup, "malquad quadrature bench, detector")
        self.runs = {}
        self.swap = 0
        self.vtune = None
        self.start = None
        self.start_vtune = None
        self.phases = (180.0, 90.0)
        self.leads = None
        self.cpu_s = 0.0
        self.core_count = 0
        self.decision_count = 0
        self.retries = 0

    def folder(self, name):
        path = self.setup.rundir / name
        path.mkdir(parents=True, exist_ok=True)
        return path

    def deck(self, codes, t_stop, vtune):
        start = None
        if self.start is not None:
            # the tuning slices follow vtune
            shift = 0.0 if vtune is None or self.start_vtune is None else vtune - self.start_vtune
            start = {name: value + (shift if re.search(ON_VTUNE, name) else 0.0)
                     for name, value in self.start.items()}
        return quaddeck.core_deck(self.core_head, self.setup.spec, self.bank, self.ain, codes, self.swap,
                                  vtune, start, self.phases, t_stop, t_stop - T_KEPT)

    def run(self, name, codes, t_stop, vtune):
        """one core run, which the next run starts from. A run whose phases are not all switching yet
        (core b grows slowly where it starts far from its lock point) runs once more for T_MEASURE"""
        folder = self.folder(name)
        deck = folder / "core.sp"
        deck.write_text(self.deck(codes, t_stop, vtune))
        self.cpu_s += run_ngspice(deck, folder / "core.log")
        try:
            run = self.read(codes, folder)
        except waves.WaveError as error:
            if t_stop >= T_MEASURE:
                raise
            print(f"quad.py: note: {name}: {error}; run again for {T_MEASURE * 1e9:.0f} ns", file=sys.stderr)
            self.retries += 1
            deck.write_text(self.deck(codes, T_MEASURE, vtune))
            self.cpu_s += run_ngspice(deck, folder / "core.log")
            run = self.read(codes, folder)
        self.follow(run)
        return run

    def follow(self, run):
        self.start = run["slow"]
        self.start_vtune = run["vtune"]
        self.phases = run["phases"]

    def core(self, codes, t_stop=T_TRIAL):
        """the run at codes (trim, duty_i, duty_q), run once"""
        key = codes
        if key not in self.runs:
            name = f"core_t{codes[0]}_i{codes[1]}_q{codes[2]}"
            self.runs[key] = self.run(name, codes, t_stop, self.vtune)
        return self.runs[key]

    def read(self, codes, folder):
        log = (folder / "core.log").read_text(errors="replace")
        dc_p, dc_n, preset = logged(log, "dc_vq_p"), logged(log, "dc_vq_n"), logged(log, "preset_v")
        data = waves.read_raw(folder / "core.raw")
        t = waves.vector(data, "time")
        t1 = float(t[-1])
        t0 = t1 - T_KEPT + self.period
        edges = {node: waves.crossings(t, waves.vector(data, f"v({node})"), self.vdd / 2, "rise")
                 for node in quadmeasure.PHASES}
        spacings = waves.spacings_deg(edges["i"], edges["q"], edges["ib"], edges["qb"], t0, t1)
        # settling: the spacings over the window's two halves
        middle = 0.5 * (t0 + t1)
        early = waves.spacings_deg(edges["i"], edges["q"], edges["ib"], edges["qb"], t0, middle)
        late = waves.spacings_deg(edges["i"], edges["q"], edges["ib"], edges["qb"], middle, t1)
        ref = waves.crossings(t, waves.vector(data, "v(ckin_p)") - waves.vector(data, "v(ckin_n)"), 0.0, "rise")
        phases = []
        for core in "ab":
            tank = waves.vector(data, f"v(d_{core})") - waves.vector(data, f"v(g_{core})")
            crossed = waves.crossings(t, tank, 0.0, "rise")
            crossed = crossed[(crossed >= t0) & (crossed <= t1)]
            phases.append(float(np.mean(waves.phase_against(crossed, ref, 2))) % 360.0)
        means = quadmeasure.node_means(data, t1 - 2 * self.period, t1, "#")
        leads = quadmeasure.logic_level(means["order"], self.vdd)
        if not quadmeasure.logic_level(means["valid"], self.vdd):
            raise BenchError(f"the order latch is not valid at codes {codes}")
        pump = waves.window_mean(t, waves.vector(data, "i(vpump)"), t0, t1)
        self.core_count += 1
        return {
            "codes": codes,
            "spacings": spacings,
            "error": waves.quad_error_deg(spacings),
            "offset": quadmeasure.quad_offset_deg(spacings),
            "drift": max(abs(a - b) for a, b in zip(early, late)),
            "leads": leads,
            "phases": tuple(phases),
            "replay": quadmeasure.period_waves(data, self.period, t1),
            "means": means,
            "slow": {name[2:-1]: waves.window_mean(t, v, t1 - 2 * self.period, t1)
                     for name, v in data.items() if re.search(SLOW_NODES, name)},
            "vtune": means["vtune"],
            "preset": preset,
            "pump_a": pump,
            "sample_v": means["vs_p"] - means["vs_n"],
            # the dac's outputs against their own operating point, differential, once let go
            "vq_residual_v": (means["vq_p"] - dc_p) - (means["vq_n"] - dc_n),
        }

    def decide(self, codes, sel, chop):
        """the comparator's bit on the detector's averages of the phases at codes"""
        run = self.core(codes)
        self.check_state(run)
        means = run["means"]
        xor, xnor = means["xqd.xor"], means["xqd.xnor"]
        averages = {"avg_a": xnor if chop else xor, "avg_b": xor if chop else xnor}
        for node in quadmeasure.PHASES:
            averages[f"avg_{node}"] = means[node]
        folder = self.folder(f"decide_t{codes[0]}_i{codes[1]}_q{codes[2]}_sel{sel}_c{chop}")
        deck = folder / "decision.sp"
        deck.write_text(quaddeck.decision_deck(self.decision_head, self.vdd, sel, chop, run["replay"],
                                               self.period, averages))
        self.cpu_s += run_ngspice(deck, folder / "decision.log")
        data = waves.read_raw(folder / "decision.raw")
        t = waves.vector(data, "time")
        read = quaddeck.T_CLOCK + quaddeck.T_READ - 0.2e-9
        self.decision_count += 1
        return quadmeasure.logic_level(float(np.interp(read, t, waves.vector(data, "v(cmp)"))), self.vdd)

    def check_state(self, run):
        if run["leads"] != self.leads:
            raise BenchError(f"the cores locked in the other order at codes {run['codes']}")


def concurrent(point, searches, codes):
    """searches of the two duty trims side by side: each buffer's duty code moves its own two phases
    alone, so a run serves a decision of each"""
    while any(search.pending() for search in searches):
        trial = list(codes)
        for search in searches:
            if search.pending():
                trial[search.which] = search.pending()[0]
        for search in searches:
            if search.pending():
                search.take(point.decide(tuple(trial), search.which, search.pending()[1]))
    return [search.result for search in searches]


def measure(point):
    mid = (quaddeck.TRIM_MID, quaddeck.DUTY_MID, quaddeck.DUTY_MID)
    # vtune at the bias cell's preset, read from the first run's operating point and held from then on
    cold = point.run("cold", mid, T_COLD, None)
    # the logic sets swap_q from the order latch so that I leads Q
    point.leads = cold["leads"]
    point.swap = 0 if cold["leads"] else 1
    point.vtune = cold["vtune"]
    point.runs[mid] = point.run("untrimmed", mid, T_MEASURE, point.vtune)
    untrimmed = point.runs[mid]
    point.check_state(untrimmed)

    duty_i, duty_q = Search(SEL_DUTY_I), Search(SEL_DUTY_Q)
    concurrent(point, [duty_i, duty_q], mid)
    quad = Search(SEL_QUAD)
    quad.run(lambda code, chop: point.decide((code, duty_i.result, duty_q.result), SEL_QUAD, chop))
    final_codes = (quad.result, duty_i.result, duty_q.result)

    visited = {codes[0]: run["offset"] for codes, run in point.runs.items() if codes[1:] == final_codes[1:]}
    final = point.run("final", final_codes, T_MEASURE, point.vtune)
    point.check_state(final)
    low = point.run("span_t0", (0,) + final_codes[1:], T_TRIAL, point.vtune)
    high = point.run("span_t127", (127,) + final_codes[1:], T_TRIAL, point.vtune)

    figures = {}
    figures["err_deg"] = final["error"]
    figures["err_untrimmed_deg"] = untrimmed["error"]
    for label, run in (("", final), ("untrimmed_", untrimmed)):
        for name, value in zip(("i_q", "q_ib", "ib_qb", "qb_i"), run["spacings"]):
            figures[f"{label}spacing_{name}_deg"] = value
    figures["offset_deg"] = final["offset"]
    figures["offset_untrimmed_deg"] = untrimmed["offset"]
    figures["trim_code"] = quad.result
    figures["trim_first_code"], figures["trim_second_code"] = quad.kept
    figures["duty_i_code"] = duty_i.result
    figures["duty_i_first_code"], figures["duty_i_second_code"] = duty_i.kept
    figures["duty_q_code"] = duty_q.result
    figures["duty_q_first_code"], figures["duty_q_second_code"] = duty_q.kept
    figures["trim_at_end"] = int(quad.at_end or duty_i.at_end or duty_q.at_end)
    # the trim's reach from mid at the duty codes found, and its largest step among the codes visited
    base = visited.get(quaddeck.TRIM_MID, untrimmed["offset"])
    figures["trim_span_down_deg"] = low["offset"] - base
    figures["trim_span_up_deg"] = high["offset"] - base
    figures["trim_lsb_deg"] = quadmeasure.trim_step_deg(visited)
    figures["bank_code"] = point.bank
    figures["vtune_v"] = point.vtune
    figures["sample_untrimmed_mv"] = cold["sample_v"] * 1e3
    figures["sample_final_mv"] = final["sample_v"] * 1e3
    figures["pump_untrimmed_ua"] = cold["pump_a"] * 1e6
    figures["pump_final_ua"] = final["pump_a"] * 1e6
    figures["swap_q"] = point.swap
    figures["phase_a_deg"], figures["phase_b_deg"] = final["phases"]
    decisions = [run for codes, run in point.runs.items() if codes != mid]
    figures["settle_drift_deg"] = max(run["drift"] for run in decisions)
    figures["final_drift_deg"] = final["drift"]
    figures["vq_residual_mv"] = max(abs(run["vq_residual_v"]) for run in point.runs.values()) * 1e3
    figures["core_runs"] = point.core_count
    figures["longer_runs"] = point.retries
    figures["decisions"] = point.decision_count
    figures["quad_cpu_min"] = point.cpu_s / 60
    return figures


def parse_args(argv):
    parser = argparse.ArgumentParser(description="quadrature bench of malquad")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--kit", default=None)
    parser.add_argument("--ain", type=float, default=None, help="input amplitude, Vppd")
    parser.add_argument("--rundir", default=None)
    args = parser.parse_args(argv)
    args.bringup = None
    return args


def input_amplitude(args):
    text = os.environ.get("SIGNOFF_AIN")
    if text is None and args.ain is None:
        raise BenchError("no input amplitude: signoff sets SIGNOFF_AIN, or pass --ain")
    try:
        ain = float(text) if text is not None else args.ain
    except ValueError:
        raise BenchError(f"SIGNOFF_AIN is {text!r}, not a number") from None
    if not 0.05 <= ain <= 1.5:
        raise BenchError(f"input amplitude {ain} Vppd lies outside the bench's 0.05 to 1.5")
    return ain


def main(argv=None):
    args = parse_args(argv)
    try:
        ain = input_amplitude(args)
        setup = Setup(args)
        # the bank code the logic's search keeps on this sample's own cores, as the loop bench runs it
        searched = tuning(setup)
        print(f"searched_code = {searched['searched_code']}")
        point = Point(setup, ain, searched["code"])
        figures = measure(point)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    except ERRORS as error:
        fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
