#!/usr/bin/env python3
"""Free-running command bench of Malquad: the cores and buffers as the bank search counts them.

Under `signoff` the corner, models and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Outside
it, --corner and --temp build the header from the kit and the cells come from cells/. Figures are
printed as 'name = number'; any failed simulation or measurement exits non-zero.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from corner import CONTROL_SETUP, INPUT_CM, KICK, KLU, BenchError, Setup, code_bits, deck_head  # noqa: E402
from ngspice import run_batch  # noqa: E402

# the search's state: injection off, vtune on the preset, the trims at mid, swap low
T_RUN = 150e-9
EDGE_WINDOW = 10e-9
# the band trials read each core's frequency at a window tap over the last 3 ns of 8, and a code whose
# band comes within BAND_MARGIN of the output range is run as well. That covers the trials' error: the
# frequency still moves as the swing settles, 9.8 MHz at ss -40 C (code 8) between 5 to 8 ns and the
# run's end
T_BAND = 8e-9
BAND_WINDOW = 3e-9
BAND_MARGIN = 15e6
# the band trials read frequency at 50 steps a cycle; the long runs count edges at 25, which read
# the same swing to 0.1 mV as 50 at ss -40 C (code 8) in 60% of the time
T_STEP_BAND = 10e-12
T_STEP_RUN = 20e-12
TAP_LOW, TAP_HIGH = 1 / 6, 5 / 6
F_OUT_LOW, F_OUT_HIGH = 1.95e9, 2.05e9
CODES = 16
TRIM_MID, DUTY_MID = 64, 8
PHASES = {"i": "a", "ib": "a", "q": "b", "qb": "b"}
# the buffer alone: a sine of half the least settled free-running tank swing that make free reads
# (0.296 V at ss -40 C), at the top of the output range, through 50 ohm a side
ALONE_PEAK_V = 0.14
ALONE_F = 2.05e9
ALONE_MEAN_V = 0.83
T_ALONE = 40e-9
T_STEP_ALONE = 5e-12


def free_deck(setup, code, vtune, t_stop):
    """both cores with every tank load at one bank code, injection off; vtune None holds vtune on the
    bias cell's preset, as the logic does during the search, else at that voltage"""
    vdd = setup.spec["vdd"]
    lines = [deck_head(setup, "malquad free-running cores"), KLU]
    lines.append("vdd vdd 0 {vdd}")
    # the receiver's input at its common mode, so its outputs sit at their DC level
    lines.append(f"vsp sp 0 {INPUT_CM}\nvsn sn 0 {INPUT_CM}\nrsp sp ckin_p 50\nrsn sn ckin_n 50")
    lines.append("ven en 0 {vdd}\nvinj inj_en 0 0\nvlow low 0 0")
    for bit, level in enumerate(code_bits(code, 4)):
        lines.append(f"vb{bit} b{bit} 0 {level * vdd}")
    for bit, level in enumerate(code_bits(TRIM_MID, 7)):
        lines.append(f"vt{bit} t{bit} 0 {level * vdd}")
    duty = " ".join("vdd" if level else "low" for level in code_bits(DUTY_MID, 4))
    lines.append("bvt vtune 0 v = v(vd_rep)" if vtune is None else f"vvt vtune 0 {vtune:.5f}")
    lines.append("xbias en ib_rx ib_cora ib_corb ib_spd ib_ord ib_cp ib_c2ci ib_c2cq vd_rep vdd 0 bias")
    lines.append("xrx ckin_p ckin_n en ib_rx rx_p rx_n ck_ok vdd 0 cml_rx")
    lines.append("xilfd rx_p rx_n inj_en vtune vq_p vq_n b0 b1 b2 b3 ib_cora ib_corb d_a g_a d_b g_b vdd 0 ilfd")
    lines.append("xla d_a g_a 0 coil_pi\nxlb d_b g_b 0 coil_pi")
    lines.append("xdac t0 t1 t2 t3 t4 t5 t6 vq_p vq_n vdd 0 qtrim_dac")
    lines.append("xspd rx_p rx_n d_a g_a d_b g_b ord_p ord_n ck_ok ib_spd vs_p vs_n vdd 0 spd")
    lines.append("xord d_a g_a d_b g_b en ib_ord order valid ord_p ord_n vdd 0 order")
    lines.append(f"xbi d_a g_a low {duty} ib_c2ci i ib vdd 0 cml2cmos")
    lines.append(f"xbq d_b g_b low {duty} ib_c2cq q qb vdd 0 cml2cmos")
    # sampler and wire on each phase, 60 fF
    for node in PHASES:
        lines.append(f"xcl{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5\ncw{node} {node} 0 10f")
    # the cores start from their operating point; a noiseless simulator needs the kick
    lines.append(f"ika d_a 0 pwl(0 0 100p {KICK} 200p 0)\nikb d_b 0 pwl(0 0 100p {KICK} 200p 0)")
    lines.append(".save v(i) v(ib) v(q) v(qb) v(d_a) v(g_a) v(d_b) v(g_b)")
    step = T_STEP_RUN if vtune is None else T_STEP_BAND
    lines.append(f".tran {step:.3g} {t_stop:.4e} 0 {step:.3g}")
    lines.append(f".control\n{CONTROL_SETUP}\nrun\nwrite free.raw\nrusage all\n.endc\n.end\n")
    return "\n".join(lines)


def read_band(raw, t_stop):
    """each core's frequency over the trial's last window"""
    data = waves.read_raw(raw)
    t = waves.vector(data, "time")
    found = {}
    for core in ("a", "b"):
        diff = waves.vector(data, f"v(d_{core})") - waves.vector(data, f"v(g_{core})")
        found[core] = waves.frequency(t, diff, 0.0, t_stop - BAND_WINDOW, t_stop)
    return found


def read_free(raw, vdd, t_stop):
    """over the run's last EDGE_WINDOW: each tank's swing (half its peak-to-peak d - g), mean and
    frequency, and each phase's share of its tank's periods that hold a rising edge. A tank that
    stopped gives its phases a share of 0 and the reason"""
    data = waves.read_raw(raw)
    t = waves.vector(data, "time")
    t0, t1 = t_stop - EDGE_WINDOW, t_stop
    inside = t >= t0
    found = {"stopped": []}
    tanks = {}
    for core in ("a", "b"):
        d, g = waves.vector(data, f"v(d_{core})"), waves.vector(data, f"v(g_{core})")
        diff = d - g
        found[f"swing_{core}"] = float(0.5 * (diff[inside].max() - diff[inside].min()))
        found[f"mean_{core}"] = waves.window_mean(t, 0.5 * (d + g), t0, t1)
        tanks[core] = waves.crossings(t, diff, 0.0, "rise")
        try:
            found[f"f_{core}"] = waves.frequency(t, diff, 0.0, t0, t1)
        except waves.WaveError as error:
            found[f"f_{core}"] = None
            found["stopped"].append(f"core {core}: {error}")
    for phase, core in PHASES.items():
        edges = waves.crossings(t, waves.vector(data, f"v({phase})"), vdd / 2, "rise")
        found[f"share_{phase}"] = 0.0 if found[f"f_{core}"] is None else waves.edge_share(tanks[core], edges, t0, t1)
    return found


def alone_deck(setup):
    """the I buffer alone from the bias cell, duty code at mid, swap low, its phases loaded as on the
    product, driven by a differential sine through 50 ohm a side"""
    vdd = setup.spec["vdd"]
    half = ALONE_PEAK_V / 2
    phase = f"2*pi*{ALONE_F:.6e}*time"
    lines = [deck_head(setup, "malquad buffer alone"), KLU]
    lines.append("vdd vdd 0 {vdd}\nven en 0 {vdd}\nvlow low 0 0")
    lines.append(f"bsp sp 0 v = {ALONE_MEAN_V} + {half}*sin({phase})\nbsn sn 0 v = {ALONE_MEAN_V} - {half}*sin({phase})")
    lines.append("rsp sp in_p 50\nrsn sn in_n 50")
    lines.append("xbias en ib_rx ib_cora ib_corb ib_spd ib_ord ib_cp ib_c2ci ib_c2cq vd_rep vdd 0 bias")
    duty = " ".join("vdd" if level else "low" for level in code_bits(DUTY_MID, 4))
    lines.append(f"xbi in_p in_n low {duty} ib_c2ci i ib vdd 0 cml2cmos")
    for node in ("i", "ib"):
        lines.append(f"xcl{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5\ncw{node} {node} 0 10f")
    lines.append(".save v(i) v(ib) v(sp) v(sn)")
    lines.append(f".tran {T_STEP_ALONE:.3g} {T_ALONE:.4e} 0 {T_STEP_ALONE:.3g}")
    lines.append(f".control\n{CONTROL_SETUP}\nrun\nwrite alone.raw\n.endc\n.end\n")
    return "\n".join(lines)


def read_alone(raw, vdd, t_stop):
    """each output's share of the input's periods over the run's last EDGE_WINDOW that hold a rising
    edge"""
    data = waves.read_raw(raw)
    t = waves.vector(data, "time")
    source = waves.crossings(t, waves.vector(data, "v(sp)") - waves.vector(data, "v(sn)"), 0.0, "rise")
    return {phase: waves.edge_share(source, waves.crossings(t, waves.vector(data, f"v({phase})"), vdd / 2, "rise"),
                                    t_stop - EDGE_WINDOW, t_stop) for phase in ("i", "ib")}


def code_list(text):
    """bank codes from 'A-B' or 'A,B,...', each within the bank, in rising order without repeats"""
    try:
        if "-" in text:
            first, last = (int(part) for part in text.split("-"))
            codes = list(range(first, last + 1))
        else:
            codes = [int(part) for part in text.split(",")]
    except ValueError:
        raise BenchError(f"bank codes '{text}': expected A-B or A,B,...") from None
    if not codes:
        raise BenchError(f"bank codes '{text}' name no code")
    if any(not 0 <= code < CODES for code in codes):
        raise BenchError(f"bank codes '{text}': each must lie in 0 to {CODES - 1}")
    if codes != sorted(set(codes)):
        raise BenchError(f"bank codes '{text}': list each once, rising")
    return codes


def require_falling(frequencies):
    """BenchError unless core b's frequencies, code by code, fall as the code rises, which the search assumes"""
    if any(later >= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise BenchError("core b's frequency at the preset does not fall as the code rises, which the "
                         "band search assumes")


def least(figures):
    """the smallest value and its name"""
    if not figures:
        raise BenchError("no figures to compare")
    name = min(figures, key=lambda key: figures[key])
    return name, figures[name]


def band_codes(band, trials):
    """the bank codes whose band between the taps reaches within BAND_MARGIN of the output range, both
    cores counted, by two bisections that step together: the first code whose upper-tap frequency is
    low enough and the first whose lower-tap frequency is too low. band(code, tap) gives (f_a, f_b),
    frequency falls as the code rises, and trials([(code, tap), ...]) runs each step's trials side by side"""
    tests = {"high": lambda code: min(band(code, "high")) <= F_OUT_HIGH + BAND_MARGIN,
             "low": lambda code: max(band(code, "low")) < F_OUT_LOW - BAND_MARGIN}
    low, high = {tap: 0 for tap in tests}, {tap: CODES for tap in tests}
    while any(low[tap] < high[tap] for tap in tests):
        middle = {tap: (low[tap] + high[tap]) // 2 for tap in tests if low[tap] < high[tap]}
        trials(sorted((code, tap) for tap, code in middle.items()))
        for tap, code in middle.items():
            if tests[tap](code):
                high[tap] = code
            else:
                low[tap] = code + 1
    first, past = low["high"], low["low"]
    if first == CODES:
        raise BenchError(f"no code's band reaches down to {(F_OUT_HIGH + BAND_MARGIN) / 1e9:.3f} GHz at the upper tap")
    if past == 0:
        raise BenchError(f"no code's band reaches up to {(F_OUT_LOW - BAND_MARGIN) / 1e9:.3f} GHz at the lower tap")
    if past <= first:
        raise BenchError(f"the bands skip the output range: codes up to {first - 1} stay above it and codes "
                         f"from {past} below it")
    return list(range(first, past))


class Bench:
    def __init__(self, setup):
        self.setup = setup
        self.cpu_s = 0.0
        self.bands = {}

    def run(self, jobs):
        """jobs: {folder name: (code, vtune, t_stop)}, run side by side; returns {name: folder}"""
        folders, decks = {}, []
        for name, (code, vtune, t_stop) in jobs.items():
            folder = self.setup.rundir / name
            folder.mkdir(parents=True, exist_ok=True)
            deck = folder / "free.sp"
            deck.write_text(free_deck(self.setup, code, vtune, t_stop))
            folders[name] = folder
            decks.append(deck)
        if decks:
            self.cpu_s += run_batch(decks)
        return folders

    def band_trials(self, wanted):
        vdd = self.setup.spec["vdd"]
        taps = {"low": TAP_LOW * vdd, "high": TAP_HIGH * vdd}
        jobs = {f"band_c{code}_{tap}": (code, taps[tap], T_BAND) for code, tap in wanted
                if (code, tap) not in self.bands}
        for name, folder in self.run(jobs).items():
            code, tap = jobs[name][0], name.rsplit("_", 1)[1]
            found = read_band(folder / "free.raw", T_BAND)
            self.bands[(code, tap)] = (found["a"], found["b"])
            for core, f in found.items():
                print(f"band_c{code}_{tap}_{core}_ghz = {f / 1e9:.4f}")

    def band(self, code, tap):
        return self.bands[(code, tap)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="free-running command bench of malquad")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=None, help="outside signoff: the run's temperature")
    parser.add_argument("--kit", default=None)
    parser.add_argument("--rundir", default=None)
    parser.add_argument("--alone", action="store_true", help="the buffer alone on a sine (bench buffer_input)")
    parser.add_argument("--bands", metavar="CODES",
                        help="only each core's settled frequency at the preset at these codes (A-B or A,B,...)")
    args = parser.parse_args(argv)
    args.bringup = None
    try:
        setup = Setup(args)
        vdd = setup.spec["vdd"]
        if args.alone:
            deck = setup.rundir / "alone.sp"
            deck.write_text(alone_deck(setup))
            cpu = run_batch([deck])
            shares = read_alone(setup.rundir / "alone.raw", vdd, T_ALONE)
            for phase, share in shares.items():
                print(f"share_{phase} = {share:.4f}")
            print(f"alone_cpu_min = {cpu / 60:.2f}")
            print(f"edge_share = {least(shares)[1]:.4f}")
            return 0
        bench = Bench(setup)
        if args.bands:
            # the bands as the search counts them once the tanks have settled: the same runs, at given codes
            codes = code_list(args.bands)
            folders = bench.run({f"free_c{code}": (code, None, T_RUN) for code in codes})
            counted = []
            for code in codes:
                found = read_free(folders[f"free_c{code}"] / "free.raw", vdd, T_RUN)
                if found["stopped"]:
                    raise BenchError(f"code {code}: {'; '.join(found['stopped'])}")
                for core in ("a", "b"):
                    print(f"f_{core}_c{code}_ghz = {found[f'f_{core}'] / 1e9:.5f}")
                    print(f"swing_{core}_c{code}_v = {found[f'swing_{core}']:.4f}")
                counted.append(found["f_b"])
            require_falling(counted)
            print(f"free_cpu_min = {bench.cpu_s / 60:.2f}")
            return 0
        codes = band_codes(bench.band, bench.band_trials)
        print(f"first_code = {codes[0]}")
        print(f"last_code = {codes[-1]}")
        folders = bench.run({f"free_c{code}": (code, None, T_RUN) for code in codes})
        shares, stopped = {}, []
        preset = []
        for code in codes:
            found = read_free(folders[f"free_c{code}"] / "free.raw", vdd, T_RUN)
            for core in ("a", "b"):
                print(f"swing_{core}_c{code}_v = {found[f'swing_{core}']:.4f}")
                print(f"mean_{core}_c{code}_v = {found[f'mean_{core}']:.4f}")
                if found[f"f_{core}"] is not None:
                    print(f"f_{core}_c{code}_ghz = {found[f'f_{core}'] / 1e9:.4f}")
            stopped += [f"code {code}, {reason}" for reason in found["stopped"]]
            preset.append(found["f_b"])
            for phase in PHASES:
                shares[f"{phase} at code {code}"] = found[f"share_{phase}"]
                print(f"share_{phase}_c{code} = {found[f'share_{phase}']:.4f}")
        for reason in stopped:
            print(f"free.py: note: a tank stopped, {reason}", file=sys.stderr)
        require_falling([f for f in preset if f is not None])
        name, value = least(shares)
        print(f"free.py: least share: {name}", file=sys.stderr)
        print(f"free_cpu_min = {bench.cpu_s / 60:.2f}")
        print(f"edge_share = {value:.4f}")
        return 0
    except (BenchError, waves.WaveError) as error:
        print(f"free.py: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
