#!/usr/bin/env python3
"""Closed-loop command bench of Malquad.

    python3 benches/loop.py loop     the corner's tuning run, then the whole transistor deck (90 ns)
    python3 benches/loop.py tuning   the tuning run alone

Under `signoff` the corner, models and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
Outside it, --corner tt|ss|ff builds the header from the kit and takes the cells from cells/;
--bringup BLOCK,... puts the behavioural stand-ins of benches/bringup/ in place of those blocks.
Figures are printed as 'name = number'; any failed simulation or measurement exits non-zero.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import numpy as np  # noqa: E402
import waves  # noqa: E402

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
T_PRESET = 2e-9
T_PHASE = 40e-9
T_FREQ = 65e-9
T_STOP = 90e-9
T_STEP = 5e-12
LOCK_WINDOW = (30e-9, 40e-9)
TUNE_WINDOW = (10e-9, 40e-9)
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

# the logic's configured pull offset, its register default: the lock range's middle less the
# injection-off frequency at tt, 27 C, 200 mVppd (benches/lockrange.py)
PULL_OFFSET_HZ = -11.1e6
# qdet's ladder taps that bound vtune after tracking has settled, as shares of the supply
TAP_LOW, TAP_HIGH = 1 / 6, 5 / 6
MAX_WINDOW_STEPS = 2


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


def run_ngspice(deck_path, log_path):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                            stdout=open(log_path, "w"), stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    bad, notes = judge_log(log_path.read_text(errors="replace"))
    for note in notes:
        print(f"loop.py: note: {deck_path.name}: {note}", file=sys.stderr)
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed on {deck_path.name}: {detail} (log {log_path})")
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

def tuning_deck(setup, code, dv, far, t_stop, mean):
    """the cores with their real tank loads, free-running at one bank code and vtune offset; far: input
    running far from lock with injection on; mean: the tanks' oscillating mean for .ic, or None"""
    s = setup.spec
    vdd = s["vdd"]
    lines = [deck_head(setup, "malquad tuning run")]
    lines.append("vdd vdd 0 {vdd}")
    lines.append("ven en 0 {vdd}")
    lines.append(f"vinj inj_en 0 {vdd if far else 0}")
    half = AIN_VPPD / 4 if far else 0.0
    f_far = s["f_in"] * PULL_FACTOR
    lines.append(f"vsp sp 0 sin({INPUT_CM} {half:.5e} {f_far:.6e})")
    lines.append(f"vsn sn 0 sin({INPUT_CM} {-half:.5e} {f_far:.6e})")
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
    lines.append("xspd rx_p rx_n d_a g_a d_b g_b 0 ck_ok ib_spd vs_p vs_n vdd 0 spd")
    lines.append("xord d_a g_a d_b g_b en ib_ord order valid vdd 0 order")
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
        key = (code, dv, far)
        if key in self.trials:
            return self.trials[key]
        name = f"tuning_c{code}_{'far' if far else 'off'}_{'p' if dv > 0 else 'm' if dv < 0 else '0'}"
        folder = self.setup.rundir / name
        folder.mkdir(exist_ok=True)
        deck = folder / "tuning.sp"
        deck.write_text(tuning_deck(self.setup, code, dv, far, t_stop, self.mean))
        self.cpu_s += run_ngspice(deck, folder / "tuning.log")
        data = waves.read_raw(folder / "tuning.raw")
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
        result["duty_i"] = waves.duty(t, waves.vector(data, "v(i)"), half, t0, t1)
        result["duty_ib"] = waves.duty(t, waves.vector(data, "v(ib)"), half, t0, t1)
        result["vd_rep"] = float(waves.vector(data, "v(vd_rep)")[-1])
        self.trials[key] = result
        return result


def tuning(setup):
    """the bank search as the logic runs it (injection off, aimed by the configured pull offset), then
    the window step on the vtune that tracking would settle to; kv and the corner's pull are measured
    to find that vtune"""
    tune = Tuning(setup)
    f_target = setup.spec["f_in"] / 2
    vdd = setup.spec["vdd"]
    # settle at mid code from rest, which gives the tanks' oscillating mean for the trials
    settle = tune.trial(8, t_stop=SETTLE_NS * 1e-9)
    tune.mean = settle["mean"]
    tune.trials.clear()
    # injection running far from lock pulls the free-running frequency; both runs are read in the
    # same late window. The search does not use this figure: it aims by the configured offset
    far = tune.trial(8, far=True, t_stop=PULL_NS * 1e-9)
    ref = tune.trial(8, t_stop=PULL_NS * 1e-9)
    pull = far["f_a"] - ref["f_a"]
    # the short trials end while the cores still settle: their window reads this much high
    tune.early = {core: ref[f"f_{core}_early"] - ref[f"f_{core}"] for core in ("a", "b")}
    searched = bank_search(lambda c: tune.trial(c)["f_a"], f_target - PULL_OFFSET_HZ, first=8)
    code = searched
    kv = (tune.trial(code, dv=TUNE_DV)["f_a"] - tune.trial(code, dv=-TUNE_DV)["f_a"]) / (2 * TUNE_DV)
    if kv == 0:
        raise BenchError("vtune does not move the core's frequency")
    steps = 0
    while True:
        chosen = tune.trial(code)
        settled = settled_vtune(chosen["vd_rep"], chosen["f_a"] + pull, f_target, kv)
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
        "detuning_hz": chosen["f_a"] + pull - f_target,
        "vtune_settled": settled,
        "f_a": chosen["f_a"],
        "f_b": chosen["f_b"],
        "early_hz": tune.early["a"],
        "duty_i_free": chosen["duty_i"],
        "duty_ib_free": chosen["duty_ib"],
        "vtune_preset": chosen["vd_rep"],
        "mean": tune.mean,
        "searched": {c: r["f_a"] for (c, dv, far), r in tune.trials.items() if dv == 0.0 and not far},
        "cpu_s": tune.cpu_s,
    }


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


def loop_deck(setup, code, mean, swap, t_stop=T_STOP):
    s = setup.spec
    vdd = s["vdd"]
    lines = [deck_head(setup, "malquad closed loop")]
    lines.append("vdd vdd 0 {vdd}")
    lines.append(input_source(s["f_in"], AIN_VPPD))
    lines.append("ven en 0 {vdd}\nvinj inj_en 0 {vdd}")
    lines.append(f"vpre preset 0 pwl(0 {vdd} {T_PRESET:.3e} {vdd} {T_PRESET + 50e-12:.3e} 0)")
    for bit, level in enumerate(code_bits(code, 4)):
        lines.append(f"vb{bit} b{bit} 0 {level * vdd}")
    for bit, level in enumerate(code_bits(32, 6)):
        lines.append(f"vt{bit} t{bit} 0 {level * vdd}")
    for bit, level in enumerate(code_bits(8, 4)):
        lines.append(f"vdi{bit} di{bit} 0 {level * vdd}\nvdq{bit} dq{bit} 0 {level * vdd}")
    # swap_q rises after the operating point, so the probe and the loop run start from one operating
    # point whatever swap_q the loop run gets; the cores take several ns to pull in
    lines.append(f"vsw swap_q 0 pwl(0 0 1n 0 1.05n {swap * vdd})")
    # logic outputs that do not act during the run
    lines.append("vch chop 0 0\nvs0 s0 0 0\nvs1 s1 0 0\nvs2 s2 0 0\nvck cmpclk 0 0")
    lines.append("xdut ckin_p ckin_n en inj_en preset b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 di0 di1 di2 di3 "
                 "dq0 dq1 dq2 dq3 swap_q chop s0 s1 s2 cmpclk i ib q qb div order valid ck_ok cmp vtune "
                 "vdd 0 malquad_top")
    # sampler and wire load on each phase
    for node in ("i", "ib", "q", "qb"):
        lines.append(f"xcl{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5")
    # kicks start the cores a quarter period apart, so b starts behind a as it locks behind it;
    # their phase against the input is left to the injection to pull in
    quarter = 0.25 / (s["f_in"] / 2)
    lines.append(f".ic v(xdut.d_a)={mean:.4f} v(xdut.g_a)={mean:.4f} v(xdut.d_b)={mean:.4f} v(xdut.g_b)={mean:.4f}")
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

def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop command bench of malquad")
    parser.add_argument("bench", choices=["loop", "tuning"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--kit", default=None)
    parser.add_argument("--bringup", type=lambda s: [c for c in s.split(",") if c], default=None)
    parser.add_argument("--rundir", default=None)
    args = parser.parse_args(argv)
    try:
        setup = Setup(args)
        s = setup.spec
        tune = tuning(setup)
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
        # a 2:1 divider locks in either of two states; the logic reads the order latch once the
        # cores have pulled in and sets swap_q, so the probe run reads it and the loop deck starts
        # with swap_q as the logic leaves it
        probe = setup.rundir / "probe"
        probe.mkdir(exist_ok=True)
        (probe / "loop.sp").write_text(loop_deck(setup, code, tune["mean"], 0, PROBE_WINDOW[1]))
        cpu = run_ngspice(probe / "loop.sp", probe / "loop.log")
        leads = read_order(waves.read_raw(probe / "loop.raw"), s["vdd"], *PROBE_WINDOW)
        swap = 0 if leads else 1
        print(f"order_probe = {int(leads)}")
        print(f"swap_q = {swap}")
        path = setup.rundir / "loop.sp"
        path.write_text(loop_deck(setup, code, tune["mean"], swap))
        cpu += run_ngspice(path, setup.rundir / "loop.log")
        data = waves.read_raw(setup.rundir / "loop.raw")
        if read_order(data, s["vdd"], *LOCK_WINDOW) != leads:
            raise BenchError("the cores' lock state changed after the probe run")
        figures = measure_loop(data, s["vdd"], s["f_in"])
        sign, move = tune_direction(waves.vector(data, "time"), waves.vector(data, "v(vtune)"),
                                    tune["kv_hz_per_v"], tune["detuning_hz"])
        figures["tune_sign"] = sign
        figures["vtune_move_mv"] = move * 1e3
        figures["loop_cpu_min"] = cpu / 60
        figures["transistors"] = count_transistors(setup.netlist + "\n" + setup.top, "malquad_top")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    except (BenchError, waves.WaveError) as error:
        fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
