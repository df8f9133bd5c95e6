#!/usr/bin/env python3
"""Closed-loop command bench of Malquad.

    python3 benches/loop.py loop     the corner's tuning run and model fit, then the whole transistor deck
                                     (90 ns) and the model's agreement on its two steps
    python3 benches/loop.py model    the tuning run, the block runs that fit the model, then the model's
                                     rows (tracking response, and cold lock and relock through the logic)
    python3 benches/loop.py params   the tuning and block runs alone, writing the model's parameter set
    python3 benches/loop.py tuning   the tuning run alone

Under `signoff` the corner, models and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
Outside it, --corner tt|ss|ff builds the header from the kit and takes the cells from cells/;
--bringup BLOCK,... puts the behavioural stand-ins of benches/bringup/ in place of those blocks.
Figures are printed as 'name = number'; any failed simulation or measurement exits non-zero.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import numpy as np  # noqa: E402
import fits  # noqa: E402
import waves  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import params as model_params_file  # noqa: E402
from model import response as model_response  # noqa: E402

KIT = "sky130"
LEAF_CELLS = ["bias", "cml_rx", "ilfd", "spd", "order", "cp", "lpf", "qtrim_dac", "qdet",
              "cml2cmos", "tspc_div32", "coil_pi"]
ILFD_FILES = ["pierce_core", "cap_bank", "inj_gm", "ilfd"]
TOP = ROOT / "cells" / "malquad_top.spice"
BEHAVIOURAL = ROOT / "benches" / "bringup" / "behavioural.spice"

# corners of the locked limits; the band end where each corner's bank is tightest
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "nom", "f_in": 4.0e9},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "rescap": "high", "f_in": 4.1e9},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "rescap": "low", "f_in": 3.9e9},
}

# the loop deck's stimulus
AIN_VPPD = 0.2
INPUT_CM = 0.9
PHASE_STEP_DEG = 30.0        # of the input
FREQ_STEP_HZ = 10e6          # of the input
# the logic holds the preset while the cores pull in and the order latch is read, so the detector has
# settled before the pump reaches vtune; its averaging and gain stage take about 15 ns after the clock
# starts
T_PRESET = 15e-9
T_PHASE = 40e-9
T_FREQ = 65e-9
T_STOP = 90e-9
T_STEP = 5e-12
LOCK_WINDOW = (30e-9, 40e-9)
TUNE_WINDOW = (16e-9, 40e-9)
PROBE_WINDOW = (12e-9, 16e-9)
MIN_DETUNING = 2e6
PHASE_LOAD = "50f"
# at ff and -40 C the whole deck's operating point can fail both gmin and source stepping; ngspice
# then finds it by a transient from rest, 10 us long by default, which ran over 15 minutes with the
# cores running before it was stopped. 100 ns in 0.5 ns steps settles the bias and the preset in
# about a minute
CONTROL_SETUP = "set num_threads=1\noptran 1 1 1 0.5n 100n 0"
KICK = "10m"

# the tuning trials: one bank code each, injection off
SETTLE_NS = 20
TRIAL_NS = 6
PULL_NS = 12
TRIAL_WINDOW = 3e-9
TUNE_DV = 0.1
PULL_FACTOR = 1.15

# the logic's configured pull offset, its register default in counts of 1/160 GHz: the lock range's
# middle less the injection-off frequency at tt, 27 C, 200 mVppd, -11.1 MHz (benches/lockrange.py),
# rounded to -2 counts
PULL_COUNTS = -2
PULL_OFFSET_HZ = PULL_COUNTS * 1e9 / 160
# qdet's ladder taps that bound vtune after tracking has settled, as shares of the supply
TAP_LOW, TAP_HIGH = 1 / 6, 5 / 6
MAX_WINDOW_STEPS = 2


# the transistor lock range at the chosen code and preset: trials 40 ns long, since the switch's bias
# settles with a time constant near 11 ns; a trial holds lock where core A's phase against the
# input moves less than LOCK_DRIFT_DEG between each of three 2 ns windows ending 4 ns apart. The
# first pass puts three trials a bracket apart across each edge the model's fit predicts, since the
# fit's edges have landed up to 7 MHz off, or without the model four trials LOCK_STEP apart about the
# middle the configured offset predicts;
# later passes look further out for an edge not yet found and split each bracket in thirds
LOCK_STOP = 40e-9
LOCK_READS = (32e-9, 36e-9, 40e-9)
LOCK_SPAN = 2e-9
LOCK_DRIFT_DEG = 1.0
LOCK_STEP = 40e6
LOCK_BRACKET = 8e6
LOCK_INNER = 0.8
LOCK_FINE = 3e6
LOCK_PASSES = 5
# ngspice runs that a batch keeps going at once; each is one thread
BATCH_JOBS = int(os.environ.get("MALQUAD_JOBS", "4"))


class BenchError(Exception):
    pass


def fail(message):
    print(f"loop.py: error: {message}", file=sys.stderr)
    sys.exit(2)


# ---------------------------------------------------------------------------------------------
# set-up

class Setup:
    def __init__(self, args):
        self.under_signoff = "SIGNOFF_HEADER" in os.environ or "SIGNOFF_NETLIST" in os.environ
        self.bringup = bool(args.bringup)
        kit = args.kit or os.environ.get("SIGNOFF_KIT", KIT)
        if kit != KIT:
            raise BenchError(f"kit '{kit}' is not supported: Malquad's cells are drawn for {KIT} only")
        self.corner = os.environ.get("SIGNOFF_CORNER") or args.corner
        if self.corner not in CORNERS:
            raise BenchError(f"unknown corner '{self.corner}' (known: {', '.join(CORNERS)})")
        self.spec = dict(CORNERS[self.corner])
        if self.under_signoff:
            self.header = self._read_env_file("SIGNOFF_HEADER")
            self.netlist = self._read_env_file("SIGNOFF_NETLIST")
            self.spec["vdd"] = float(os.environ.get("SIGNOFF_VDD", self.spec["vdd"]))
            self.spec["temp"] = float(os.environ.get("SIGNOFF_TEMP", self.spec["temp"]))
            process = os.environ.get("SIGNOFF_PROCESS", self.spec["process"])
            if process != self.spec["process"]:
                raise BenchError(f"corner {self.corner} has process {process}, expected {self.spec['process']}")
            self.rundir = Path(os.environ.get("SIGNOFF_DIR", "."))
            if args.bringup:
                raise BenchError("--bringup is a standalone run; it cannot stand in for cells under signoff")
        else:
            self.header = self._kit_header()
            self.netlist = self._cell_netlist(args.bringup)
            self.rundir = Path(args.rundir or ROOT / "build" / "loop" / self.corner)
        if "sky130" not in self.header:
            raise BenchError("the header names no sky130 models")
        for cell in LEAF_CELLS:
            if not re.search(rf"^\s*\.subckt\s+{cell}\s", self.netlist, re.M | re.I):
                raise BenchError(f"the netlist has no subcircuit {cell}")
        self.rundir.mkdir(parents=True, exist_ok=True)
        self.top = TOP.read_text()

    @staticmethod
    def _read_env_file(name):
        path = os.environ.get(name)
        if not path:
            raise BenchError(f"${name} is not set")
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise BenchError(f"${name} ({path}) cannot be read: {error.strerror}") from None
        if not text.strip():
            raise BenchError(f"${name} ({path}) is empty")
        return text

    def _kit_header(self):
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set: the kit is taken from $PDK_ROOT")
        pdk = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        if not pdk.is_file():
            raise BenchError(f"the kit's model library {pdk} is missing")
        s = self.spec
        # a standalone run takes the kit's plain section; res and cap follow the process there
        return (f"* {self.corner}\n.lib {pdk} {s['process']}\n.temp {s['temp']}\n.param vdd={s['vdd']}\n")

    @staticmethod
    def _cell_netlist(bringup):
        stand_ins = {}
        if bringup:
            text = BEHAVIOURAL.read_text()
            for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.M | re.S | re.I):
                stand_ins[match.group(1).lower()] = match.group(0)
            helpers = [name for name in stand_ins if name not in LEAF_CELLS]
        parts = []
        for cell in LEAF_CELLS:
            if cell in (bringup or []):
                if cell not in stand_ins:
                    raise BenchError(f"no behavioural stand-in for {cell}")
                parts.append(stand_ins[cell])
                continue
            files = ILFD_FILES if cell == "ilfd" else [cell]
            for name in files:
                path = ROOT / "cells" / f"{name}.spice"
                if not path.is_file():
                    raise BenchError(f"cell file {path} is missing")
                parts.append(path.read_text())
        if bringup:
            parts.extend(stand_ins[name] for name in helpers)
        return "\n".join(parts)


# ---------------------------------------------------------------------------------------------
# ngspice

def judge_log(log):
    """the lines of an ngspice log that fail the run, and notes on lines that do not"""
    lines = log.splitlines()
    # the first newton attempt at the operating point overflows the kit varactor's log(cosh());
    # ngspice then falls back to gmin stepping, so such lines are counted and reported, and the
    # run is judged by the rest
    overflow = [line for line in lines if re.match(r"^Error: \S+ out of range for cosh$", line.strip())]
    # a singular matrix met while gmin or source stepping searches the operating point is a dead end
    # of that search; it counts as a failure only where no later search completed
    stepped = [index for index, line in enumerate(lines)
               if re.search(r"stepping completed|Transient op finished successfully", line)]
    passed = [line for index, line in enumerate(lines) if "singular matrix" in line
              and any(done > index for done in stepped)]
    bad = [line for line in lines if line not in overflow and line not in passed and
           re.search(r"\berror\b|fatal|aborted|timestep too small|singular matrix|no convergence", line, re.I)]
    if "raw file" not in log and "No. of Data Rows" not in log:
        bad.append("no data was written")
    notes = []
    if overflow:
        notes.append(f"{len(overflow)} rejected newton step(s) overflowed the varactor model's cosh")
    if passed:
        notes.append("the operating point search met a singular matrix and went on to complete")
    return bad, notes


def _start(deck_path, log_path):
    with open(log_path, "w") as log:
        return subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)


def _finish(process, deck_path, log_path):
    """waits for one run and returns its CPU seconds and its failure, or None; each child's own
    usage is read, so runs on other threads of the bench are not counted in"""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    bad, notes = judge_log(log_path.read_text(errors="replace"))
    for note in notes:
        print(f"loop.py: note: {deck_path.name}: {note}", file=sys.stderr)
    failure = None
    if process.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {process.returncode}"
        failure = f"ngspice failed on {deck_path.name}: {detail} (log {log_path})"
    return usage.ru_utime + usage.ru_stime, failure


def run_ngspice(deck_path, log_path):
    cpu, failure = _finish(_start(deck_path, log_path), deck_path, log_path)
    if failure:
        raise BenchError(failure)
    return cpu


def run_batch(decks, jobs=None):
    """runs the decks at most jobs ngspice processes together, each logging beside its deck, and
    returns the CPU seconds of the whole batch; any failed run fails the batch"""
    jobs = jobs or BATCH_JOBS
    waiting = list(decks)
    running = []
    cpu = 0.0
    failures = []
    while waiting or running:
        while waiting and len(running) < jobs:
            deck = waiting.pop(0)
            log = deck.with_suffix(".log")
            running.append((_start(deck, log), deck, log))
        used, failure = _finish(*running.pop(0))
        cpu += used
        if failure:
            failures.append(failure)
    if failures:
        raise BenchError(failures[0])
    return cpu


def parse_echoes(log_path):
    values = {}
    for line in log_path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def deck_head(setup, title):
    return "\n".join([
        title,
        setup.header,
        setup.netlist,
        setup.top,
        f".param vdd={setup.spec['vdd']}",
        f".temp {setup.spec['temp']}",
        # the behavioural stand-ins have ideal switches whose edges trap rings on
        f".options method={'gear' if setup.bringup else 'trap'}",
        "",
    ])


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


# ---------------------------------------------------------------------------------------------
# tuning run: frequency of both cores against bank code at the vtune preset, injection off

def tuning_deck(setup, code, dv, far, t_stop, mean, f_input=None):
    """the cores with their real tank loads at one bank code and vtune offset, free-running; far: input
    running far from lock with injection on; f_input: injection on with the input at that frequency;
    mean: the tanks' oscillating mean for .ic, or None"""
    s = setup.spec
    vdd = s["vdd"]
    injected = far or f_input is not None
    lines = [deck_head(setup, "malquad tuning run")]
    lines.append("vdd vdd 0 {vdd}")
    lines.append("ven en 0 {vdd}")
    lines.append(f"vinj inj_en 0 {vdd if injected else 0}")
    half = AIN_VPPD / 4 if injected else 0.0
    f_source = f_input if f_input is not None else s["f_in"] * PULL_FACTOR
    lines.append(f"vsp sp 0 sin({INPUT_CM} {half:.5e} {f_source:.6e})")
    lines.append(f"vsn sn 0 sin({INPUT_CM} {-half:.5e} {f_source:.6e})")
    lines.append("rsp sp ckin_p 50\nrsn sn ckin_n 50")
    for bit, level in enumerate(code_bits(code, 4)):
        lines.append(f"vb{bit} b{bit} 0 {level * vdd}")
    # vtune held at the bias cell's preset plus the bench's offset
    lines.append(f"bvt vtune 0 v = v(vd_rep) + {dv}")
    lines.append(f"vtq vq 0 {vdd / 2}")
    lines.append("xbias en ib_rx ib_cora ib_corb ib_spd ib_ord ib_cp ib_c2ci ib_c2cq vd_rep vdd 0 bias")
    lines.append("xrx ckin_p ckin_n en ib_rx rx_p rx_n ck_ok vdd 0 cml_rx")
    lines.append("xilfd rx_p rx_n inj_en vtune vq vq b0 b1 b2 b3 ib_cora ib_corb d_a g_a d_b g_b vdd 0 ilfd")
    lines.append("xla d_a g_a 0 coil_pi\nxlb d_b g_b 0 coil_pi")
    # the tanks carry their real loads
    lines.append("xspd rx_p rx_n d_a g_a d_b g_b ord_p ord_n ck_ok ib_spd vs_p vs_n vdd 0 spd")
    lines.append("xord d_a g_a d_b g_b en ib_ord order valid ord_p ord_n vdd 0 order")
    lines.append("xbi d_a g_a 0 0 0 0 vdd ib_c2ci i ib vdd 0 cml2cmos")
    lines.append("xbq d_b g_b 0 0 0 0 vdd ib_c2cq q qb vdd 0 cml2cmos")
    for node in ("i", "ib", "q", "qb"):
        lines.append(f"xcl{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5")
    # a kick starts both cores; a noiseless simulator would leave them at rest. Starting the tanks
    # at their oscillating mean keeps the tuning slices' coupling caps from drifting through the run
    lines.append(f"ika d_a 0 pwl(0 0 100p {KICK} 200p 0)\nikb d_b 0 pwl(0 0 100p {KICK} 200p 0)")
    if mean is not None:
        lines.append(f".ic v(d_a)={mean:.4f} v(g_a)={mean:.4f} v(d_b)={mean:.4f} v(g_b)={mean:.4f}")
    lines.append(".save v(d_a) v(g_a) v(d_b) v(g_b) v(vd_rep) v(i) v(ib)")
    lines.append(f".tran {T_STEP} {t_stop:.4e} 0 {T_STEP}")
    lines.append(f".control\n{CONTROL_SETUP}\nrun\nwrite tuning.raw\n.endc\n.end\n")
    return "\n".join(lines)


def edge_delay(t, cause, cause_level, effect, effect_level, t0, t1):
    """mean delay from each rising crossing of cause to the next rising crossing of effect, over the
    cause's crossings in [t0, t1] that have one"""
    causes = waves.crossings(t, cause, cause_level, "rise")
    effects = waves.crossings(t, effect, effect_level, "rise")
    causes = causes[(causes >= t0) & (causes <= t1)]
    if causes.size < 2 or effects.size < 2:
        raise BenchError(f"too few edges to read a delay in [{t0:.3g}, {t1:.3g}] s")
    period = float(np.mean(np.diff(causes)))
    index = np.searchsorted(effects, causes)
    keep = index < effects.size
    delays = effects[index[keep]] - causes[keep]
    if delays.size < 2 or np.any(delays >= period):
        raise BenchError("the effect's edges do not follow the cause's one for one")
    return float(np.mean(delays))


def rx_delay_from_input(t, rx, f_in, t0, t1):
    """delay of the receiver's rising crossings after the input's, whose rising zero crossings fall at
    whole periods of f_in (the source is sin(2 pi f_in t)); a circular mean, so a delay near a whole
    period does not wrap"""
    rise = waves.crossings(t, rx, 0.0, "rise")
    rise = rise[(rise >= t0) & (rise <= t1)]
    if rise.size < 2:
        raise BenchError(f"too few receiver edges in [{t0:.3g}, {t1:.3g}] s")
    angle = float(np.angle(np.mean(np.exp(2j * math.pi * f_in * rise))))
    return (angle % (2 * math.pi)) / (2 * math.pi * f_in)


class Tuning:
    """free-running trials of the cores, one ngspice run each"""

    def __init__(self, setup):
        self.setup = setup
        self.cpu_s = 0.0
        self.mean = None
        self.trials = {}
        # what a short trial's window reads above the settled frequency, from code 8's long run
        self.early = {"a": 0.0, "b": 0.0}

    def trial(self, code, dv=0.0, far=False, t_stop=TRIAL_NS * 1e-9):
        """f_a, f_b: frequency in the run's last window; a short run's is moved by self.early. A long
        run also gives the short run's window, as f_a_early and f_b_early"""
        return self.batch([(code, dv, far, t_stop)])[0]

    def batch(self, trials):
        """several trials (code, dv, far, t_stop) run side by side; each is run once"""
        wanted = []
        for code, dv, far, t_stop in trials:
            key = (code, dv, far)
            if key not in self.trials and key not in [k for k, _, _ in wanted]:
                folder = self.setup.rundir / f"tuning_c{code}_{'far' if far else 'off'}_{dv:+.2f}"
                folder.mkdir(exist_ok=True)
                deck = folder / "tuning.sp"
                deck.write_text(tuning_deck(self.setup, code, dv, far, t_stop, self.mean))
                wanted.append((key, deck, t_stop))
        if wanted:
            self.cpu_s += run_batch([deck for _, deck, _ in wanted])
        for key, deck, t_stop in wanted:
            self.trials[key] = self._read(deck.parent / "tuning.raw", t_stop)
        return [self.trials[(code, dv, far)] for code, dv, far, _ in trials]

    def _read(self, raw, t_stop):
        data = waves.read_raw(raw)
        t = waves.vector(data, "time")
        t0, t1 = t_stop - TRIAL_WINDOW, t_stop
        short = t_stop <= TRIAL_NS * 1e-9 + 1e-15
        half = self.setup.spec["vdd"] / 2
        result = {}
        for core in ("a", "b"):
            diff = waves.vector(data, f"v(d_{core})") - waves.vector(data, f"v(g_{core})")
            f = waves.frequency(t, diff, 0.0, t0, t1)
            result[f"f_{core}"] = f - self.early[core] if short else f
            if not short:
                result[f"f_{core}_early"] = waves.frequency(t, diff, 0.0, TRIAL_NS * 1e-9 - TRIAL_WINDOW,
                                                            TRIAL_NS * 1e-9)
        mask = t >= t0
        result["mean"] = float(np.mean(waves.vector(data, "v(d_a)")[mask]))
        diff_a = (waves.vector(data, "v(d_a)") - waves.vector(data, "v(g_a)"))[mask]
        result["swing"] = float(0.5 * (diff_a.max() - diff_a.min()))
        result["duty_i"] = waves.duty(t, waves.vector(data, "v(i)"), half, t0, t1)
        result["buffer_delay"] = edge_delay(t, waves.vector(data, "v(d_a)") - waves.vector(data, "v(g_a)"), 0.0,
                                            waves.vector(data, "v(i)"), half, t0, t1)
        result["duty_ib"] = waves.duty(t, waves.vector(data, "v(ib)"), half, t0, t1)
        result["vd_rep"] = float(waves.vector(data, "v(vd_rep)")[-1])
        return result


def tuning(setup, kv_span=None):
    """the bank search as the logic runs it (injection off, aimed by the configured pull offset), then
    the window step on the vtune that tracking would settle to, predicted from kv and the same offset;
    the pull with the input 15% off nominal is measured and printed, not used"""
    tune = Tuning(setup)
    f_target = setup.spec["f_in"] / 2
    vdd = setup.spec["vdd"]
    # settle at mid code from rest, which gives the tanks' oscillating mean for the trials
    settle = tune.trial(8, t_stop=SETTLE_NS * 1e-9)
    tune.mean = settle["mean"]
    tune.trials.clear()
    # injection running far from lock pulls the free-running frequency; both runs are read in the
    # same late window. The search does not use this figure: it aims by the configured offset
    far, ref = tune.batch([(8, 0.0, True, PULL_NS * 1e-9), (8, 0.0, False, PULL_NS * 1e-9)])
    pull = far["f_a"] - ref["f_a"]
    # the short trials end while the cores still settle: their window reads this much high
    tune.early = {core: ref[f"f_{core}_early"] - ref[f"f_{core}"] for core in ("a", "b")}
    searched = bank_search(lambda c: tune.trial(c)["f_a"], f_target - PULL_OFFSET_HZ, first=8)
    code = searched
    # the span trials for the model's kv table run beside the search's own kv pair
    spans = [(code, dv, False, TRIAL_NS * 1e-9) for dv in ([-kv_span, kv_span] if kv_span else [])]
    up, down = tune.batch([(code, TUNE_DV, False, TRIAL_NS * 1e-9), (code, -TUNE_DV, False, TRIAL_NS * 1e-9)]
                          + spans)[:2]
    kv = (up["f_a"] - down["f_a"]) / (2 * TUNE_DV)
    if kv == 0:
        raise BenchError("vtune does not move the core's frequency")
    steps = 0
    while True:
        chosen = tune.trial(code)
        # the product knows the pull only as its configured offset, so the bench predicts the settled
        # vtune with that offset too
        settled = settled_vtune(chosen["vd_rep"], chosen["f_a"] + PULL_OFFSET_HZ, f_target, kv)
        step = window_step(code, settled, vdd, kv)
        if step == 0:
            break
        if steps == MAX_WINDOW_STEPS:
            raise BenchError(f"the window step ran {steps} times and vtune would still settle at "
                             f"{settled:.3f} V, outside the taps (cal_fail)")
        code += step
        steps += 1
    return {
        "code": code,
        "searched_code": searched,
        "window_steps": steps,
        "pull_hz": pull,
        "kv_hz_per_v": kv,
        "detuning_hz": chosen["f_a"] + PULL_OFFSET_HZ - f_target,
        "vtune_settled": settled,
        "f_a": chosen["f_a"],
        "f_b": chosen["f_b"],
        "early_hz": tune.early["a"],
        "duty_i_free": chosen["duty_i"],
        "duty_ib_free": chosen["duty_ib"],
        "vtune_preset": chosen["vd_rep"],
        "mean": tune.mean,
        "searched": {c: r["f_a"] for (c, dv, far), r in tune.trials.items() if dv == 0.0 and not far},
        "kv_points": kv_points(tune, code, chosen["vd_rep"], kv_span),
        "swing": chosen["swing"],
        "buffer_delay": chosen["buffer_delay"],
        "swing_injected": far["swing"],
        "mean_injected": far["mean"],
        "cpu_s": tune.cpu_s,
    }


def lock_phases(t, across, f, ends, span=LOCK_SPAN):
    """the tank's phase in output degrees against half the input, sin(2 pi 2f t), over a window of
    span ending at each of ends: across ~ cos(2 pi f t + phase)"""
    return [math.degrees(np.angle(fits.harmonic(t, across, f, end - span, end))) for end in ends]


def holds_lock(phases, drift=LOCK_DRIFT_DEG):
    steps = (np.diff(phases) + 180.0) % 360.0 - 180.0
    return bool(np.all(np.abs(steps) < drift))


def lock_edges(points):
    """the outermost trials that held lock and the nearest beyond each that did not (None where none
    was run); points maps output frequency to (held lock, phase)"""
    held = sorted(f for f, (ok, _) in points.items() if ok)
    if not held:
        raise BenchError("no lock trial held lock: " + ", ".join(f"{f / 1e6:.1f}" for f in sorted(points))
                         + " MHz")
    low_in, high_in = held[0], held[-1]
    lost = [f for f, (ok, _) in points.items() if not ok]
    between = [f for f in lost if low_in < f < high_in]
    if between:
        raise BenchError(f"the trial at {between[0] / 1e6:.1f} MHz lost lock between trials that held it")
    below = [f for f in lost if f < low_in]
    above = [f for f in lost if f > high_in]
    return {"low_in": low_in, "low_out": max(below) if below else None,
            "high_in": high_in, "high_out": min(above) if above else None}


def lock_middle(edges):
    """the lock range's middle and the largest uncertainty of it, half the wider bracket"""
    low = 0.5 * (edges["low_in"] + edges["low_out"])
    high = 0.5 * (edges["high_in"] + edges["high_out"])
    error = 0.5 * max(edges["low_in"] - edges["low_out"], edges["high_out"] - edges["high_in"])
    return 0.5 * (low + high), error


def next_lock_trials(edges, step=LOCK_STEP, bracket=LOCK_BRACKET):
    """trials for the next pass: two further out for an edge not yet found, two splitting a bracket
    wider than bracket in thirds"""
    trials = []
    for inside, outside, sign in (("low_in", "low_out", -1), ("high_in", "high_out", 1)):
        f_in, f_out = edges[inside], edges[outside]
        if f_out is None:
            trials += [f_in + sign * step, f_in + 2 * sign * step]
        elif abs(f_out - f_in) > bracket:
            trials += [f_in + (f_out - f_in) / 3, f_in + 2 * (f_out - f_in) / 3]
    return trials


def first_lock_trials(f_free, predicted=None):
    """output frequencies of the first pass; predicted is the model's (pull, one-sided range) in Hz"""
    if predicted is None:
        return [f_free + PULL_OFFSET_HZ + k * LOCK_STEP for k in (-1.5, -0.5, 0.5, 1.5)]
    pull, half = predicted
    if not half > 2 * LOCK_BRACKET:
        raise BenchError(f"the predicted lock range ({half / 1e6:.2f} MHz) is narrower than two brackets")
    middle = f_free + pull
    # the fit has read the range 5 to 12% wide of the trials, so one trial more on each side sits
    # LOCK_INNER of the way out: where the three at the edge all lose lock, it brackets the edge in
    # the same pass
    return [middle - LOCK_INNER * half, middle + LOCK_INNER * half] + \
        [middle + side * half + k * LOCK_BRACKET for side in (-1, 1) for k in (-1, 0, 1)]


def lock_range(setup, tune, predicted=None, fine=True):
    """core A's lock range on transistors at the chosen code and the vtune preset, both cores with
    their real loads and the input at 200 mVppd. Its middle is zero detuning. With fine, where the
    input's half lies within the middle's reading error, the brackets are split further, down to
    LOCK_FINE, so the preset's detuning can be told from zero; without it (the model bench, which
    prints the range beside its own and reads no detuning from it) the edges stop at LOCK_BRACKET"""
    points = {}
    aim = setup.spec["f_in"] / 2
    trials = first_lock_trials(tune["f_a"], predicted)
    cpu = 0.0
    edges = None
    for _ in range(LOCK_PASSES):
        decks = []
        for f_out in trials:
            folder = setup.rundir / f"lock_{f_out / 1e6:.3f}"
            folder.mkdir(exist_ok=True)
            deck = folder / "tuning.sp"
            deck.write_text(tuning_deck(setup, tune["code"], 0.0, False, LOCK_STOP, tune["mean"],
                                        f_input=2 * f_out))
            decks.append((f_out, deck))
        cpu += run_batch([deck for _, deck in decks])
        for f_out, deck in decks:
            data = waves.read_raw(deck.parent / "tuning.raw")
            t = waves.vector(data, "time")
            across = waves.vector(data, "v(d_a)") - waves.vector(data, "v(g_a)")
            phases = lock_phases(t, across, f_out, LOCK_READS)
            points[f_out] = (holds_lock(phases), phases[-1])
        if not any(ok for ok, _ in points.values()):
            # every trial fell outside lock: the range is narrower than predicted on both sides,
            # so the middle is tried before the edges are looked for again
            centre = tune["f_a"] + (PULL_OFFSET_HZ if predicted is None else predicted[0])
            if centre in points:
                lock_edges(points)
            trials = [centre]
            continue
        edges = lock_edges(points)
        trials = next_lock_trials(edges)
        if not trials:
            middle, error = lock_middle(edges)
            if not fine or abs(middle - aim) > error or 2 * error <= LOCK_FINE:
                break
            trials = next_lock_trials(edges, bracket=LOCK_FINE)
    if edges is None or next_lock_trials(edges):
        raise BenchError(f"the lock range's edges were not bracketed to {LOCK_BRACKET / 1e6:.0f} MHz in "
                         f"{LOCK_PASSES} passes: {edges}")
    low = 0.5 * (edges["low_in"] + edges["low_out"])
    high = 0.5 * (edges["high_in"] + edges["high_out"])
    middle, error = lock_middle(edges)
    return {
        "low_hz": low,
        "high_hz": high,
        "middle_hz": middle,
        "half_range_hz": 0.5 * (high - low),
        "bracket_hz": 2 * error,
        "points": points,
        "cpu_s": cpu,
    }


def kv_points(tune, code, preset, span):
    """(vtune, f_a) at the chosen code: the search's own points, and with span also at +-span"""
    offsets = sorted([-TUNE_DV, 0.0, TUNE_DV] + ([-span, span] if span else []))
    results = tune.batch([(code, dv, False, TRIAL_NS * 1e-9) for dv in offsets])
    return [(preset + dv, result["f_a"]) for dv, result in zip(offsets, results)]


def settled_vtune(preset, f_centre, f_target, kv):
    """vtune where tracking holds the lock range's middle (f_centre at the preset) on f_target"""
    return preset + (f_target - f_centre) / kv


def window_step(code, vtune, vdd, kv, low=0, high=15):
    """the logic's window step: 0 where vtune lies between the taps, else one code toward the side
    that brings vtune back. Frequency falls as the code rises, so where vtune has gone the way that
    lowers the frequency (kv times its move below zero) the code rises"""
    if not vdd > 0:
        raise BenchError(f"supply {vdd} V")
    if kv == 0:
        raise BenchError("kv is zero")
    if vtune > TAP_HIGH * vdd:
        move = 1.0
    elif vtune < TAP_LOW * vdd:
        move = -1.0
    else:
        return 0
    step = 1 if kv * move < 0 else -1
    if not low <= code + step <= high:
        raise BenchError(f"the window step from code {code} leaves the bank (cal_fail)")
    return step


def bank_search(frequency, aim, low=0, high=15, first=None):
    """binary search of the bank, frequency falling with code, measuring only the codes it visits
    (the first is `first`, a code already measured, where given); keeps the nearer code of the last
    bracket, which must fall and hold the aim"""
    middle = first if first is not None and low < first < high else (low + high) // 2
    while high - low > 1:
        if frequency(middle) > aim:
            low = middle
        else:
            high = middle
        middle = (low + high) // 2
    f_low, f_high = frequency(low), frequency(high)
    if not f_low > f_high:
        raise BenchError(f"the bank's frequency does not fall from code {low} to code {high}")
    if not f_high <= aim <= f_low:
        raise BenchError(f"{aim / 1e9:.4f} GHz lies outside the bank's reach "
                         f"({f_high / 1e9:.4f} GHz at code {high} to {f_low / 1e9:.4f} GHz at code {low})")
    return pick_code({low: (f_low,), high: (f_high,)}, aim)


def pick_code(codes, f_target):
    """bank code whose core a frequency lies nearest the target"""
    if not codes:
        raise BenchError("no code was measured")
    return min(codes, key=lambda code: (abs(codes[code][0] - f_target), code))


# ---------------------------------------------------------------------------------------------
# loop deck

def input_source(f_in, vppd):
    """differential sine through 50 ohm a side; phase step at T_PHASE, frequency step at T_FREQ"""
    half = vppd / 4
    phase = (f"(2*pi*{f_in:.6e}*time + {math.radians(PHASE_STEP_DEG):.6f}*(time > {T_PHASE:.3e})"
             f" + 2*pi*{FREQ_STEP_HZ:.6e}*(time - {T_FREQ:.3e})*(time > {T_FREQ:.3e}))")
    return "\n".join([
        f"bsp sp 0 v = {INPUT_CM} + {half:.6e}*sin{phase}",
        f"bsn sn 0 v = {INPUT_CM} - {half:.6e}*sin{phase}",
        "rsp sp ckin_p 50",
        "rsn sn ckin_n 50",
    ])


def loop_deck(setup, code, mean, swap, preset_v, t_stop=T_STOP):
    s = setup.spec
    vdd = s["vdd"]
    lines = [deck_head(setup, "malquad closed loop")]
    lines.append("vdd vdd 0 {vdd}")
    lines.append(input_source(s["f_in"], AIN_VPPD))
    lines.append("ven en 0 {vdd}\nvinj inj_en 0 {vdd}")
    lines.append(f"vpre preset 0 pwl(0 {vdd} {T_PRESET:.3e} {vdd} {T_PRESET + 50e-12:.3e} 0)")
    for bit, level in enumerate(code_bits(code, 4)):
        lines.append(f"vb{bit} b{bit} 0 {level * vdd}")
    for bit, level in enumerate(code_bits(64, 7)):
        lines.append(f"vt{bit} t{bit} 0 {level * vdd}")
    for bit, level in enumerate(code_bits(8, 4)):
        lines.append(f"vdi{bit} di{bit} 0 {level * vdd}\nvdq{bit} dq{bit} 0 {level * vdd}")
    # swap_q rises after the operating point, so the probe and the loop run start from one operating
    # point whatever swap_q the loop run gets; the cores take several ns to pull in
    lines.append(f"vsw swap_q 0 pwl(0 0 1n 0 1.05n {swap * vdd})")
    # logic outputs that do not act during the run
    lines.append("vch chop 0 0\nvs0 s0 0 0\nvs1 s1 0 0\nvs2 s2 0 0\nvck cmpclk 0 0")
    lines.append("xdut ckin_p ckin_n en inj_en preset b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 di0 di1 di2 di3 "
                 "dq0 dq1 dq2 dq3 swap_q chop s0 s1 s2 cmpclk i ib q qb div order valid ck_ok cmp vtune "
                 "vdd 0 malquad_top")
    # sampler and wire load on each phase
    for node in ("i", "ib", "q", "qb"):
        lines.append(f"xcl{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5")
    # kicks start the cores a quarter period apart, so b starts behind a as it locks behind it;
    # their phase against the input is left to the injection to pull in
    quarter = 0.25 / (s["f_in"] / 2)
    lines.append(f".ic v(xdut.d_a)={mean:.4f} v(xdut.g_a)={mean:.4f} v(xdut.d_b)={mean:.4f} v(xdut.g_b)={mean:.4f}")
    # the whole deck's operating point has a false root of the xhigh resistor model with vd_rep near
    # -1.4 V (the bias cell and every block it feeds off); gmin stepping reached it at tt with the
    # 1:2.5 pump, and a .nodeset did not move it. Held at the bias cell's own preset, which the tuning
    # trials read, the operating point is the working one (vd_rep 0.900 V 2 ns later at tt)
    lines.append(f".ic v(xdut.vd_rep)={preset_v:.4f} v(vtune)={preset_v:.4f}")
    lines.append(f"ika xdut.d_a 0 pwl(0 0 100p {KICK} 200p 0)")
    lines.append(f"ikb xdut.d_b 0 pwl(0 0 {100e-12 + quarter:.4e} 0 {200e-12 + quarter:.4e} {KICK} "
                 f"{300e-12 + quarter:.4e} 0)")
    lines.append(".save v(ckin_p) v(ckin_n) v(i) v(ib) v(q) v(qb) v(vtune) v(ck_ok) v(order) v(valid) v(xdut.vs_p) v(xdut.vs_n) "
                 "v(xdut.d_a) v(xdut.g_a) v(xdut.d_b) v(xdut.g_b) i(vdd)")
    lines.append(f".tran {T_STEP} {t_stop:.4e} 0 {T_STEP}")
    lines.append(f".control\n{CONTROL_SETUP}\nrun\nwrite loop.raw\n.endc\n.end\n")
    return "\n".join(lines)


def measure_loop(data, vdd, f_in):
    t = waves.vector(data, "time")
    ref = waves.crossings(t, waves.vector(data, "v(ckin_p)") - waves.vector(data, "v(ckin_n)"), 0.0, "rise")
    half = vdd / 2
    edges = {name: waves.crossings(t, waves.vector(data, f"v({name})"), half, "rise")
             for name in ("i", "q", "ib", "qb")}
    t0, t1 = LOCK_WINDOW
    figures = {}
    figures["lock_err_deg"] = waves.wander_deg(edges["i"], ref, 2, t0, t1)
    spacings = waves.spacings_deg(edges["i"], edges["q"], edges["ib"], edges["qb"], t0, t1)
    for name, value in zip(("i_q", "q_ib", "ib_qb", "qb_i"), spacings):
        figures[f"spacing_{name}_deg"] = value
    figures["quad_err_deg"] = waves.quad_error_deg(spacings)
    for name in ("i", "ib", "q", "qb"):
        figures[f"duty_{name}_pct"] = 100 * waves.duty(t, waves.vector(data, f"v({name})"), half, t0, t1)
    figures["power_mw"] = waves.mean_power_mw(t, waves.vector(data, "i(vdd)"), vdd, t0, t1)
    figures["f_out_ghz"] = waves.frequency(t, waves.vector(data, "v(i)"), half, t0, t1) / 1e9
    # the phase and frequency steps: settled lock after each
    figures["lock_after_phase_deg"] = waves.wander_deg(edges["i"], ref, 2, T_FREQ - 10e-9, T_FREQ)
    figures["lock_after_freq_deg"] = waves.wander_deg(edges["i"], ref, 2, T_STOP - 10e-9, T_STOP)
    return figures


def read_order(data, vdd, t0, t1):
    """True where the order latch holds 'core a leads core b' through the window, False where it holds
    the other state; a latch that is not valid or changes in the window fails"""
    t = waves.vector(data, "time")
    mask = (t >= t0) & (t <= t1)
    if mask.sum() < 2:
        raise BenchError(f"no samples of the order latch between {t0:.3g} and {t1:.3g} s")
    valid = waves.vector(data, "v(valid)")[mask]
    order = waves.vector(data, "v(order)")[mask]
    if valid.min() < 0.8 * vdd:
        raise BenchError(f"the order latch is not valid between {t0:.3g} and {t1:.3g} s")
    if order.min() > 0.8 * vdd:
        return True
    if order.max() < 0.2 * vdd:
        return False
    raise BenchError(f"the order latch changes between {t0:.3g} and {t1:.3g} s")


def tune_direction(t, vtune, kv, detuning):
    """1 where vtune moves toward zero detuning from the preset detuning, -1 where it moves away;
    the move is taken between the preset's release and the phase step"""
    if abs(detuning) < MIN_DETUNING:
        raise BenchError(f"a preset detuning of {detuning / 1e6:.2f} MHz is too small to show the loop's sign")
    mask = (t >= TUNE_WINDOW[0]) & (t <= TUNE_WINDOW[1])
    if mask.sum() < 10:
        raise BenchError("too few vtune samples to read its move")
    move = float(vtune[mask][-1] - vtune[mask][0])
    if move == 0.0:
        raise BenchError("vtune did not move")
    wanted = math.copysign(1.0, -detuning / kv)
    return (1 if math.copysign(1.0, move) == wanted else -1), move


# ---------------------------------------------------------------------------------------------
# the model's coefficients from block runs at the corner

KV_SPAN = 0.5
SPD_WEIGHT_A = 0.48
# taken from the design, not measured by this bench; each is written into the parameter set's
# 'assumed' list with its source
ASSUMED = {
    "spd_weight_a": (SPD_WEIGHT_A, "the slicer's sum from the divider sizes in cells/spd.spice"),
    "ckok_latency_s": (1.5e-9, "benches/ckok.sp at tt"),
    "order_latency_s": (2.0e-9, "the order latch's budget in the architecture"),
    "valid_window_deg": (10.0, "the order latch's dead zone, budget"),
    "cmp_offset_v": (2.0e-3, "qdet's comparator before chopping, budget"),
    "cmp_noise_v": (0.3e-3, "qdet's comparator, budget"),
    "trim_step_hz": (1.4e5, "benches/qtrim.sp at tt: 0.11 to 0.17 MHz a code about mid-scale, coarser toward the ends"),
    "duty_step_pct": (0.3, "cml2cmos's duty code, budget"),
    "quad_untrimmed_deg": (3.6, "the loop bench at tt"),
    "duty_untrimmed_pct": ([-1.7, -1.5], "the loop bench at tt, injected"),
    "drift_hz_per_c": (0.0, "not measured by this bench: temperature is held at the corner's"),
}


def trim_bits(netlist):
    """the quadrature trim DAC's width: its t ports in the netlist"""
    match = re.search(r"^\s*\.subckt\s+qtrim_dac\s+(.*)$", netlist, re.M | re.I)
    if not match:
        raise BenchError("the netlist has no subcircuit qtrim_dac")
    bits = [port for port in match.group(1).split() if re.fullmatch(r"t\d+", port, re.I)]
    if not bits:
        raise BenchError("qtrim_dac has no trim ports t0, t1, ...")
    return len(bits)


def write_block(setup, name, text):
    folder = setup.rundir / name
    folder.mkdir(exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def model_params(setup, tune, jobs=BATCH_JOBS):
    """the model's parameter set at the corner: tuning from the trials, injection from the switch's
    current across forced tanks, the detector and pump from their current against the tanks' phase,
    the filter from its impedance, the core's cubic from M1's dc current. The block runs go jobs at
    a time"""
    s = setup.spec
    vdd, f_in = s["vdd"], s["f_in"]
    f = f_in / 2
    head = deck_head(setup, "malquad model fit")
    # the tanks' level and swing with injection running, where the switch loads them as in lock
    mean, swing = tune["mean_injected"], tune["swing_injected"]
    cpu = 0.0
    thetas = np.radians(fits.THETAS_DEG)
    t0, t1 = fits.SETTLE_S, fits.SETTLE_S + fits.MEASURE_S

    # the switch and the detector see the tanks as the core swings them at the chosen code with
    # injection off: the trial's own drain and gate, unequal and not in antiphase
    trial = waves.read_raw(setup.rundir / f"tuning_c{tune['code']}_off_{0.0:+.2f}" / "tuning.raw")
    t_trial = waves.vector(trial, "time")
    d_a, g_a = waves.vector(trial, "v(d_a)"), waves.vector(trial, "v(g_a)")
    window = (t_trial[-1] - TRIAL_WINDOW, t_trial[-1])
    f_trial = waves.frequency(t_trial, d_a - g_a, 0.0, *window)
    tank = fits.tank_phasors(t_trial, d_a, g_a, f_trial, *window)
    # the core answers a current across its tank as a capacitance about 10% above 1/(L1 w^2) at tt,
    # since M1 and the switch load the Pierce tank heavily; a kit capacitor across d and g on the
    # chosen code's trial measures it
    probed = tuning_deck(setup, tune["code"], 0.0, False, t_trial[-1], tune["mean"])
    probe_line = f"xprobe d_a g_a sky130_fd_pr__cap_mim_m3_1 w={fits.PROBE_UM} l={fits.PROBE_UM}"
    probed = probed.replace(".save ", f"{probe_line}\n.save ", 1)
    probed = probed.replace("\nrun\nwrite tuning.raw", "\nrun\nlet cprobe = @c.xprobe.c1[capacitance]\n"
                            "echo \"cprobe = $&cprobe\"\nwrite tuning.raw", 1)
    # the forced copies run as three decks side by side, the receiver's delay read on the first
    parts = [(0, 1, 2), (3, 4, 5), (6, 7, 8, 9)]
    forced = [write_block(setup, f"forced{n}", fits.forced_deck(head, vdd, f_in, AIN_VPPD, INPUT_CM, tank,
                                                                 copies=part))
              for n, part in enumerate(parts)]
    decks = {
        "tank_probe": write_block(setup, "tank_probe", probed),
        "filter": write_block(setup, "filter", fits.filter_deck(head, vdd)),
        "core_dc": write_block(setup, "core_dc", fits.core_dc_deck(head, vdd, tune["code"], mean, swing)),
    }
    cpu += run_batch(forced + list(decks.values()), jobs)
    copies = fits.injection_copies()
    running = len(fits.THETAS_DEG)
    current = [None] * len(copies)
    held_p, held_n = [None] * running, [None] * running
    for deck, part in zip(forced, parts):
        data = waves.read_raw(deck.parent / "forced.raw")
        t = waves.vector(data, "time")
        mask = t >= t0
        for k in part:
            current[k] = fits.switch_current(t, waves.vector(data, f"i(vm{k})"), f, math.radians(copies[k][0]), t0, t1)
            if k < running:
                held_p[k] = float(np.mean(waves.vector(data, f"v(vs_p{k})")[mask]))
                held_n[k] = float(np.mean(waves.vector(data, f"v(vs_n{k})")[mask]))
        if part[0] == 0:
            rx_delay = rx_delay_from_input(t, waves.vector(data, "v(rx_p0)") - waves.vector(data, "v(rx_n0)"),
                                           f_in, t0, t1)
    s_on, inj_residual = fits.fit_second(thetas, current[:running])
    s_off = current[running]
    sample, sample_residual = fits.fit_second(thetas, np.subtract(held_p, held_n))
    common = float(np.mean(held_p + held_n))

    l1, rser = fits.coil_values(setup.netlist)
    folder = decks["tank_probe"].parent
    echoed = parse_echoes(folder / "tank_probe.log")
    if "cprobe" not in echoed:
        raise BenchError("the tank probe's run printed no capacitance")
    probe = waves.read_raw(folder / "tuning.raw")
    t_probe = waves.vector(probe, "time")
    across = waves.vector(probe, "v(d_a)") - waves.vector(probe, "v(g_a)")
    f_probed = waves.frequency(t_probe, across, 0.0, *window)
    c_tank = fits.tank_capacitance(f_trial, f_probed, echoed["cprobe"])
    terms = fits.injection_terms(s_on, s_off, c_tank, tank["amplitude"])
    scale = 2 * c_tank * tank["amplitude"] * 2 * math.pi
    pull_stop = {level: (current[running + 1 + k] - s_off) / scale for k, level in enumerate(fits.STOP_LEVELS)}

    # the pump's input sits at the sample's common level
    pumps = [write_block(setup, f"pump_dc{chop}", fits.pump_dc_deck(head, vdd, common, tune["vtune_preset"], chop))
             for chop in (0, 1)]
    cpu += run_batch(pumps, jobs)
    lines = []
    for deck in pumps:
        rows = np.loadtxt(deck.parent / "pump_dc.txt", ndmin=2)
        lines.append(fits.pump_line(rows[:, 0], rows[:, 1]))
    # the logic leaves chop at its last trim's state while tracking, so the pump runs in one state
    # (chop low); the other state's offset is printed beside it
    gm, offset, pump_error = lines[0]
    pump_a = [offset + gm * sample[0], gm * sample[1], gm * sample[2]]

    lpf = fits.filter_fit(*fits.read_filter(decks["filter"].parent / "filter.txt"))

    rows = np.loadtxt(decks["core_dc"].parent / "core_dc.txt", ndmin=2)
    a1, a2, a3 = fits.cubic_fit(rows[:, 0] - mean, rows[:, 1])

    bank, bank_error = fits.bank_fit(tune["searched"])
    # the bank fit is moved to pass through the chosen code's own trial
    shift = tune["f_a"] - bank[tune["code"]]
    bank = [value + shift for value in bank]
    at, kv = fits.kv_table(tune["kv_points"])
    params = {
        "generated_by": "benches/loop.py model (the model bench) at this corner",
        "corner": setup.corner,
        "temp_c": float(s["temp"]),
        "vdd": float(vdd),
        "f_in_hz": float(f_in),
        "bank_code": int(tune["code"]),
        "bank_hz": bank,
        "vtune_preset_v": float(tune["vtune_preset"]),
        "vtune_min_v": 0.0,
        "vtune_max_v": float(vdd),
        "kv_vtune_v": at,
        "kv_hz_per_v": kv,
        # the pull from the switch's quadrature current; the tuning run's figure, read with the input
        # 15% off nominal, is printed beside it but reads 132 MHz at ff where the lock range's middle
        # lies 50 MHz below the injection-off frequency (benches/lockrange.py)
        "pull_hz": terms["pull_hz"],
        "pull_stop_hz": pull_stop,
        "lock_range_hz": terms["lock_range_hz"],
        "theta_mid_deg": math.degrees(terms["theta_mid_rad"]),
        "latency_s": rx_delay + tune["buffer_delay"],
        "tank_c_f": c_tank,
        "l1_h": l1,
        "a1_s": a1,
        "a2_s_per_v": a2,
        "a3_s_per_v2": a3,
        "amp_v": swing,
        "loss_s": fits.tank_loss(l1, rser, tune["f_a"]),
        "spd_sign_from": "order",
        "pump_a": pump_a,
        "trim_bits": trim_bits(setup.netlist),
        "count_per_ghz": 160.0,
        "window_cycles": 512.0,
    }
    params.update(lpf)
    params.update({key: value for key, (value, _) in ASSUMED.items()})
    params["assumed"] = {key: why for key, (_, why) in ASSUMED.items()}
    model_params_file.check(params)
    write_params(setup.rundir / "params.json", params)
    figures = {
        "model_lock_range_mhz": terms["lock_range_hz"] / 1e6,
        "model_theta_mid_deg": params["theta_mid_deg"],
        "rx_delay_ps": rx_delay * 1e12,
        "buffer_delay_ps": tune["buffer_delay"] * 1e12,
        "fit_pull_mhz": terms["pull_hz"] / 1e6,
        "injection_fit_residual_ua": inj_residual * 1e6,
        "sample_fit_residual_mv": sample_residual * 1e3,
        "sample_peak_mv": math.hypot(sample[1], sample[2]) * 1e3,
        "sample_constant_mv": sample[0] * 1e3,
        "pump_gm_us": gm * 1e6,
        "pump_offset_ua": offset * 1e6,
        "pump_offset_chopped_ua": lines[1][1] * 1e6,
        "pump_line_error_ua": pump_error * 1e6,
        "pump_peak_ua": math.hypot(pump_a[1], pump_a[2]) * 1e6,
        "pump_constant_ua": pump_a[0] * 1e6,
        "bank_fit_error_mhz": bank_error / 1e6,
        "c1_pf": lpf["c1_f"] * 1e12,
        "c2_pf": lpf["c2_f"] * 1e12,
        "r2_kohm": lpf["r2_ohm"] / 1e3,
        "tank_c_pf": c_tank * 1e12,
        "m1_gm_ms": a1 * 1e3,
        "fit_cpu_min": cpu / 60,
    }
    return params, figures


def tracking_cases(params):
    """bandwidth and peaking at both span ends (the taps) and both end bands; an end band's Kv and lock
    range follow its frequency (C of the tank goes as 1/f^2, Kv as f^3 for the same varactor). A case
    with no stable lock point gives its reason in place of figures"""
    vdd = params["vdd"]
    f_code = params["bank_hz"][params["bank_code"]]
    results = []
    for code in (0, params["bank_code"], 15):
        ratio = params["bank_hz"][code] / f_code
        case = dict(params)
        case["bank_code"] = code
        case["kv_hz_per_v"] = [k * ratio ** 3 for k in params["kv_hz_per_v"]]
        case["lock_range_hz"] = params["lock_range_hz"] * ratio ** 2
        for tap in (TAP_LOW, TAP_HIGH):
            vtune = tap * vdd
            try:
                results.append((code, vtune, model_response.response(case, vtune), None))
            except model_response.ResponseError as error:
                results.append((code, vtune, None, str(error)))
    return results


def print_model_rows(setup, params):
    """the model rows; where a case finds no answer, its reason is printed and its row's figure is
    left out, so that row reads unmet"""
    cases = tracking_cases(params)
    for code, vtune, found, why in cases:
        if found is None:
            print(f"tracking case: code {code}, vtune {vtune:.2f} V: {why}")
        else:
            print(f"tracking case: code {code}, vtune {vtune:.2f} V: bandwidth {found['bw_hz'] / 1e6:.4g} MHz, "
                  f"peaking {found['peak_db']:.3g} dB, lock phase {found['theta_deg']:.1f} deg")
    if all(found is not None for _, _, found, _ in cases):
        for _, _, found, _ in cases:
            print(f"track_bw_mhz = {found['bw_hz'] / 1e6:.4g}")
            print(f"track_peak_db = {found['peak_db']:.4g}")
    else:
        print("tracking: figures left out, since a case has no stable lock point")
    lock = logic_lock(setup, params)
    if lock["cold_lock_us"] is None:
        print(f"cold lock: not reached ({lock['cold_note'] or 'no reason given'})")
    else:
        print(f"cold_lock_us = {lock['cold_lock_us']:.4g}")
    relock = lock["relock_ns"]
    missing = [k for k, v in enumerate(relock) if v is None]
    print(f"relock: {len(relock)} cases, {len(missing)} without relock")
    if not relock:
        print("relock: not run, since the cold lock did not lock")
    elif missing:
        print("relock: figure left out, since a case did not relock")
    else:
        print(f"relock_ns = {max(relock):.4g}")


LOGIC_BENCH = ROOT / "benches" / "logic.py"
MIN_RELOCK_CASES = 36 * 3


def write_params(path, params):
    Path(path).write_text(json.dumps(params, indent=1) + "\n")


def logic_lock(setup, params):
    """cold lock and relock of the logic closed around the model at this corner's fits (cocotb)"""
    if not LOGIC_BENCH.is_file():
        raise BenchError(f"the logic bench {LOGIC_BENCH} is missing, so cold lock and relock cannot run")
    path = setup.rundir / "model_params.json"
    write_params(path, params)
    out = setup.rundir / "logic_lock.json"
    out.unlink(missing_ok=True)
    log = setup.rundir / "logic_lock.log"
    with open(log, "w") as handle:
        result = subprocess.run([sys.executable, str(LOGIC_BENCH), "lock", "--params", str(path),
                                 "--f-in", repr(setup.spec["f_in"]), "--json", str(out)],
                                cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not out.is_file():
        raise BenchError(f"the logic's lock run failed (exit {result.returncode}); see {log}")
    try:
        found = json.loads(out.read_text())
        cold = found["cold_lock_us"]
        cold = None if cold is None else float(cold)
        relock = [None if v is None else float(v) for v in found["relock_ns"]]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{out} is garbled: {error}") from None
    if cold is None:
        relock = []
    elif len(relock) < MIN_RELOCK_CASES:
        raise BenchError(f"the logic's lock run gave {len(relock)} relock cases, fewer than "
                         f"{MIN_RELOCK_CASES} (36 return phases at three stop levels)")
    if (cold is not None and not math.isfinite(cold)) or any(v is not None and not math.isfinite(v)
                                                            for v in relock):
        raise BenchError(f"{out} holds a time that is not finite")
    return {"cold_lock_us": cold, "relock_ns": relock, "cold_note": str(found.get("cold_note", ""))}


# ---------------------------------------------------------------------------------------------
# the model against the transistors on the loop deck's two steps

AGREE_WINDOW = 25e-9
AGREE_BEFORE = 5e-9
MODEL_STEP = 0.1e-9
AGREE_RATE_SPAN = 2e-9


def model_track(params, code, swap, vtune, f_in, change, duration, rate=0.0):
    """core A's phase in output degrees against half the input, from its lock point at vtune, after
    change(plant) at time 0; sampled every MODEL_STEP. rate is vtune's slope at time 0 (V/s): the
    filter starts with the current through R2 that gives it, as the transistors' filter does while
    the loop still pulls in"""
    from model.plant import Plant

    plant = Plant(params, f_in_hz=f_in)
    plant.en = plant.inj_en = 1
    plant.preset = 0
    plant.bank = code
    plant.swap_q = swap
    plant.t_edge = -1.0
    plant.amplitude = np.full(2, params["amp_v"])
    plant.vtune = vtune
    plant.v1 = vtune + params["r2_ohm"] * params["c2_f"] * rate
    w = plant.half_range()
    for core_index, dw in enumerate(plant.detuning()):
        theta = None if w == 0 else (0.5 * math.asin(dw / w) if abs(dw) < w else None)
        if theta is None:
            raise BenchError(f"the model finds core {'ab'[core_index]} out of lock before the step "
                             f"({dw / (2 * math.pi) / 1e6:.1f} MHz detuned, lock range "
                             f"{params['lock_range_hz'] / 1e6:.1f} MHz)")
        plant.theta[core_index] = theta
    start = float(plant.theta[0])
    change(plant)
    times, phases = [0.0], [math.degrees(plant.theta[0] - start)]
    while times[-1] < duration - 1e-15:
        plant.step(MODEL_STEP)
        times.append(times[-1] + MODEL_STEP)
        phases.append(math.degrees(plant.theta[0] - start))
    return np.array(times), np.array(phases)


def vtune_rate(t, vtune, t_step, span=AGREE_RATE_SPAN):
    """vtune's slope (V/s) over span before t_step, by a straight-line fit"""
    mask = (t >= t_step - span) & (t < t_step)
    if mask.sum() < 5:
        raise BenchError(f"too few vtune samples before the step at {t_step * 1e9:.0f} ns to read its slope")
    return float(np.polyfit(t[mask], vtune[mask], 1)[0])


def step_gap(t_edges, phase_tr, ref, t_step, times, model_phase, latency):
    """largest gap between the transistors' change of phase (output degrees, edges later read
    larger) and the model's (its phase leads, so it enters negated), over AGREE_WINDOW after the step.
    The model's tank sees the step latency later (receiver, then tank to I's buffer); I's edges inside
    the reference cycle that holds the step are left out, since that cycle is cut short"""
    after_ref = ref[ref > t_step + 1e-15]
    if after_ref.size == 0:
        raise BenchError(f"no reference edge after the step at {t_step * 1e9:.0f} ns")
    before = (t_edges >= t_step - AGREE_BEFORE) & (t_edges < t_step)
    after = (t_edges >= after_ref[0]) & (t_edges <= t_step + AGREE_WINDOW)
    if before.sum() < 3 or after.sum() < 10:
        raise BenchError(f"too few edges of I around the step at {t_step * 1e9:.0f} ns")
    change_tr = phase_tr[after] - float(np.mean(phase_tr[before]))
    change_model = -np.interp(np.maximum(t_edges[after] - t_step - latency, 0.0), times, model_phase)
    return float(np.max(np.abs(change_tr - change_model))), change_tr, change_model


def agreement(params, code, swap, data, f_in):
    t = waves.vector(data, "time")
    ref = waves.crossings(t, waves.vector(data, "v(ckin_p)") - waves.vector(data, "v(ckin_n)"), 0.0, "rise")
    edges = waves.crossings(t, waves.vector(data, "v(i)"), params["vdd"] / 2, "rise")
    edges = edges[(edges >= ref[0]) & (edges <= ref[-1])]
    phase = waves.phase_against(edges, ref, 2)
    vtune = waves.vector(data, "v(vtune)")
    figures = {}
    step_out = PHASE_STEP_DEG / 2

    def phase_change(plant):
        plant.theta = plant.theta - math.radians(step_out)

    v_at = float(np.interp(T_PHASE, t, vtune))
    rate = vtune_rate(t, vtune, T_PHASE)
    figures["phase_step_vtune_rate_mv_per_ns"] = rate * 1e-6
    times, model = model_track(params, code, swap, v_at, f_in, phase_change, AGREE_WINDOW, rate)
    gap, _, _ = step_gap(edges, phase, ref, T_PHASE, times, model, params["latency_s"])
    figures["phase_step_gap_deg"] = gap
    figures["phase_step_err_pct"] = 100 * gap / step_out

    def freq_change(plant):
        plant.set_f_in(f_in + FREQ_STEP_HZ)

    v_at = float(np.interp(T_FREQ, t, vtune))
    rate = vtune_rate(t, vtune, T_FREQ)
    figures["freq_step_vtune_rate_mv_per_ns"] = rate * 1e-6
    f_before = f_in
    times, model = model_track(params, code, swap, v_at, f_before, freq_change, AGREE_WINDOW, rate)
    gap, change_tr, change_model = step_gap(edges, phase, ref, T_FREQ, times, model, params["latency_s"])
    settled = float(np.mean(change_tr[-5:]))
    if abs(settled) < 0.2:
        raise BenchError(f"the transistors' phase moved {settled:.3f} deg after the frequency step, too "
                         f"little to compare against")
    figures["freq_step_settled_deg"] = settled
    figures["freq_step_model_deg"] = float(np.mean(change_model[-5:]))
    figures["freq_step_gap_deg"] = gap
    figures["freq_step_err_pct"] = 100 * gap / abs(settled)
    return figures


# ---------------------------------------------------------------------------------------------
# transistor count of the top level

def count_transistors(netlist, top):
    subckts = {}
    current = None
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            params = [w for w in words[1:] if "=" not in w]
            if params:
                subckts[current].append(params[-1].lower())
    if top.lower() not in subckts:
        raise BenchError(f"no subcircuit {top} to count")

    def count(name, depth=0):
        if depth > 50:
            raise BenchError(f"subcircuit {name} nests too deep")
        total = 0
        for model in subckts[name]:
            if re.match(r"sky130_fd_pr__[np]fet", model):
                total += 1
            elif model in subckts:
                total += count(model, depth + 1)
        return total
    return count(top.lower())


# ---------------------------------------------------------------------------------------------

def print_lock_range(lock, tune, params):
    """the transistor lock range beside the model's, before any step (R7)"""
    print(f"lock_low_ghz = {lock['low_hz'] / 1e9:.5f}")
    print(f"lock_high_ghz = {lock['high_hz'] / 1e9:.5f}")
    print(f"lock_range_mhz = {lock['half_range_hz'] / 1e6:.2f}")
    print(f"lock_bracket_mhz = {lock['bracket_hz'] / 1e6:.2f}")
    print(f"pull_measured_mhz = {(lock['middle_hz'] - tune['f_a']) / 1e6:.2f}")
    print(f"lock_trials = {len(lock['points'])}")
    print(f"lock_cpu_min = {lock['cpu_s'] / 60:.2f}")
    if params is not None:
        print(f"model_over_transistor_lock_range = {params['lock_range_hz'] / lock['half_range_hz']:.4f}")


def run_loop_decks(setup, tune):
    """the probe run reads which state the 2:1 divider locked in, as the logic reads the order latch
    once the cores have pulled in; the loop deck then starts with swap_q as the logic leaves it"""
    s = setup.spec
    code = tune["code"]
    probe = setup.rundir / "probe"
    probe.mkdir(exist_ok=True)
    (probe / "loop.sp").write_text(loop_deck(setup, code, tune["mean"], 0, tune["vtune_preset"], PROBE_WINDOW[1]))
    cpu = run_ngspice(probe / "loop.sp", probe / "loop.log")
    leads = read_order(waves.read_raw(probe / "loop.raw"), s["vdd"], *PROBE_WINDOW)
    swap = 0 if leads else 1
    path = setup.rundir / "loop.sp"
    path.write_text(loop_deck(setup, code, tune["mean"], swap, tune["vtune_preset"]))
    cpu += run_ngspice(path, setup.rundir / "loop.log")
    data = waves.read_raw(setup.rundir / "loop.raw")
    if read_order(data, s["vdd"], *LOCK_WINDOW) != leads:
        raise BenchError("the cores' lock state changed after the probe run")
    return leads, swap, data, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop command bench of malquad")
    parser.add_argument("bench", choices=["loop", "model", "params", "tuning"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--kit", default=None)
    parser.add_argument("--bringup", type=lambda s: [c for c in s.split(",") if c], default=None)
    parser.add_argument("--rundir", default=None)
    parser.add_argument("--write-params", default=None, help="write the model's parameter set here (JSON)")
    args = parser.parse_args(argv)
    try:
        if args.bench == "params" and not args.write_params:
            raise BenchError("params needs --write-params PATH")
        setup = Setup(args)
        s = setup.spec
        tune = tuning(setup, kv_span=None if args.bench == "tuning" else KV_SPAN)
        code = tune["code"]
        for c, f in sorted(tune["searched"].items()):
            print(f"f_code{c}_ghz = {f / 1e9:.5f}")
        print(f"f_b_ghz = {tune['f_b'] / 1e9:.5f}")
        print(f"kv_mhz_per_v = {tune['kv_hz_per_v'] / 1e6:.2f}")
        print(f"pull_mhz = {tune['pull_hz'] / 1e6:.2f}")
        print(f"vtune_preset_v = {tune['vtune_preset']:.4f}")
        print(f"tank_mean_v = {tune['mean']:.4f}")
        print(f"searched_code = {tune['searched_code']}")
        print(f"window_steps = {tune['window_steps']}")
        print(f"bank_code = {code}")
        print(f"vtune_settled_v = {tune['vtune_settled']:.4f}")
        print(f"detuning_mhz = {tune['detuning_hz'] / 1e6:.3f}")
        print(f"trial_early_mhz = {tune['early_hz'] / 1e6:.3f}")
        print(f"duty_i_free_pct = {100 * tune['duty_i_free']:.3f}")
        print(f"duty_ib_free_pct = {100 * tune['duty_ib_free']:.3f}")
        print(f"tuning_cpu_min = {tune['cpu_s'] / 60:.2f}")
        if args.bench == "tuning":
            return 0
        if args.bench != "loop":
            params, fitted = model_params(setup, tune)
            for name, value in fitted.items():
                print(f"{name} = {value:.6g}")
            if args.write_params:
                write_params(args.write_params, params)
            if args.bench == "params":
                return 0
            print_lock_range(lock_range(setup, tune, (params["pull_hz"], params["lock_range_hz"]), fine=False),
                             tune, params)
            print_model_rows(setup, params)
            return 0

        # the transistor deck needs only the tuning run, so it runs beside the model's fits and the
        # transistor lock range that the fit predicts
        with ThreadPoolExecutor(max_workers=1) as pool:
            deck_run = pool.submit(run_loop_decks, setup, tune)
            try:
                params, fitted = model_params(setup, tune, BATCH_JOBS - 1)
            except (BenchError, waves.WaveError, fits.FitError, model_params_file.ParamError) as error:
                # the loop bench's transistor figures stand without the model
                print(f"model: not fitted: {error}")
                params, fitted = None, {}
            predicted = None if params is None else (params["pull_hz"], params["lock_range_hz"])
            lock = lock_range(setup, tune, predicted)
            leads, swap, data, cpu = deck_run.result()
        for name, value in fitted.items():
            print(f"{name} = {value:.6g}")
        print_lock_range(lock, tune, params)
        print(f"order_probe = {int(leads)}")
        print(f"swap_q = {swap}")
        figures = measure_loop(data, s["vdd"], s["f_in"])
        # zero detuning is the middle of the lock range measured on the transistors at the preset;
        # where the preset lies too near it to show a direction, tune_sign is left out
        try:
            detuning = lock["middle_hz"] - s["f_in"] / 2
            print(f"detuning_measured_mhz = {detuning / 1e6:.3f}")
            if params is not None:
                print(f"detuning_model_mhz = {(tune['f_a'] + params['pull_hz'] - s['f_in'] / 2) / 1e6:.3f}")
            if abs(detuning) < lock["bracket_hz"] / 2:
                raise BenchError(f"the preset detuning ({detuning / 1e6:.2f} MHz) lies inside the lock "
                                 f"range's reading error ({lock['bracket_hz'] / 2e6:.2f} MHz)")
            sign, move = tune_direction(waves.vector(data, "time"), waves.vector(data, "v(vtune)"),
                                        tune["kv_hz_per_v"], detuning)
            figures["tune_sign"] = sign
            figures["vtune_move_mv"] = move * 1e3
        except BenchError as error:
            print(f"tune_sign: not read: {error}")
        # the comparison with the model must not void the transistor figures: where it cannot be made,
        # its reason is printed and its two figures are left out, so those rows read unmet
        try:
            if params is None:
                raise BenchError("the model was not fitted")
            figures.update(agreement(params, code, swap, data, s["f_in"]))
        except (BenchError, waves.WaveError) as error:
            print(f"agreement: not compared: {error}")
        figures["loop_cpu_min"] = cpu / 60
        figures["transistors"] = count_transistors(setup.netlist + "\n" + setup.top, "malquad_top")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    except (BenchError, waves.WaveError, fits.FitError, model_params_file.ParamError) as error:
        fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
