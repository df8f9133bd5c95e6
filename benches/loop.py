#!/usr/bin/env python3
"""Closed-loop command bench of Malquad.

    python3 benches/loop.py loop     the corner's tuning run and model fit, the transistor lock range from
                                     the fit's predicted edges, then the whole transistor deck (65 ns, one
                                     run for each step) and the model's agreement on both steps
    python3 benches/loop.py model    the tuning run, the block runs that fit the model, then the model's
                                     rows (tracking response, and cold lock and relock through the logic)
    python3 benches/loop.py params   the tuning and block runs alone, writing the model's parameter set
    python3 benches/loop.py tuning   the tuning run alone
    python3 benches/loop.py settled  the tuning run, then the transistor loop held 300 ns with no step

Under `signoff` the corner, models and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
Outside it, --corner tt|ss|ff builds the header from the kit and takes the cells from cells/;
--bringup BLOCK,... puts the behavioural stand-ins of benches/bringup/ in place of those blocks.
Figures are printed as 'name = number'; any failed simulation or measurement exits non-zero.
"""

import argparse
import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fits  # noqa: E402
import waves  # noqa: E402
from agreement import agreement  # noqa: E402
from corner import BenchError, Setup  # noqa: E402
from locktrials import lock_range, print_lock_range  # noqa: E402
from loopdeck import (count_transistors, input_edges, loop_deck, measure_loop, read_swap, run_loop_deck,  # noqa: E402
                      tune_direction)
from ngspice import run_batch  # noqa: E402
from model import params as model_params_file  # noqa: E402
from model import response as model_response  # noqa: E402
from modelfit import model_params, write_params  # noqa: E402
from modelrows import print_model_rows  # noqa: E402
from tuning import range_margins, tuning  # noqa: E402

ERRORS = (BenchError, waves.WaveError, fits.FitError, model_params_file.ParamError)


def fail(message):
    print(f"loop.py: error: {message}", file=sys.stderr)
    sys.exit(2)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def print_tuning(tune):
    for code, f in sorted(tune["searched"].items()):
        print(f"f_code{code}_ghz = {f / 1e9:.5f}")
    print(f"f_b_ghz = {tune['f_b'] / 1e9:.5f}")
    for end, (f_a, f_b) in sorted(tune["ends"].items()):
        print(f"f_end{end}_a_ghz = {f_a / 1e9:.5f}")
        print(f"f_end{end}_b_ghz = {f_b / 1e9:.5f}")
    for end, error in sorted(tune["end_buffers"].items()):
        # 1 where both buffers switch at the end code with the preset on vtune
        print(f"end{end}_buffers_switch = {0 if error else 1}")
        if error:
            print(f"note: {error}", file=sys.stderr)
    for name, value in range_margins(tune["ends"]).items():
        print(f"{name} = {value:.2f}")
    print(f"kv_mhz_per_v = {tune['kv_hz_per_v'] / 1e6:.2f}")
    print(f"pull_mhz = {tune['pull_hz'] / 1e6:.2f}")
    print(f"vtune_preset_v = {tune['vtune_preset']:.4f}")
    print(f"tank_mean_v = {tune['mean']:.4f}")
    print(f"searched_code = {tune['searched_code']}")
    print(f"window_steps = {tune['window_steps']}")
    print(f"bank_code = {tune['code']}")
    print(f"vtune_settled_v = {tune['vtune_settled']:.4f}")
    print(f"detuning_mhz = {tune['detuning_hz'] / 1e6:.3f}")
    print(f"trial_early_mhz = {tune['early_hz'] / 1e6:.3f}")
    print(f"duty_i_free_pct = {100 * tune['duty_i_free']:.3f}")
    print(f"duty_ib_free_pct = {100 * tune['duty_ib_free']:.3f}")
    print(f"tuning_cpu_min = {tune['cpu_s'] / 60:.2f}")


TUNE_OFFSET_HZ = 10e6
# the tune window ends here on the detuned deck; the preset is released at 15 ns
T_TUNE_STOP = 32e-9


def tune_decks(setup, tune):
    """the closed loop through the tune window with the input moved so that the output target lies
    TUNE_OFFSET_HZ away from its own, on the side away from the detuning the search predicts, which
    detunes the core by at least about that much whatever the preset's own detuning; returns
    ({offset: (t, vtune)}, CPU seconds)"""
    offset = -TUNE_OFFSET_HZ if tune["detuning_hz"] > 0 else TUNE_OFFSET_HZ
    moved = copy.copy(setup)
    moved.spec = dict(setup.spec, f_in=setup.spec["f_in"] + 2 * offset)
    folder = setup.rundir / f"tune{offset / 1e6:+.0f}"
    folder.mkdir(exist_ok=True)
    path = folder / "loop.sp"
    # the phase deck's steps come after its end
    path.write_text(loop_deck(moved, tune["code"], tune["mean"], tune["vtune_preset"], "phase", t_stop=T_TUNE_STOP))
    cpu = run_batch([path])
    # loop_deck names its raw file after the step, whose own steps come after T_TUNE_STOP here
    data = waves.read_raw(folder / "loop_phase.raw")
    return {offset: (waves.vector(data, "time"), waves.vector(data, "v(vtune)"))}, cpu


def tune_sign(setup, tune, lock, params, data, detuned):
    """zero detuning is the middle of the lock range measured on the transistors at the preset. vtune's
    move from the preset is read on the deck itself where the preset's detuning shows a direction, and
    on the detuned deck, whose target lies TUNE_OFFSET_HZ to one side; tune_sign is the lowest
    reading"""
    f_target = setup.spec["f_in"] / 2
    detuning = lock["middle_hz"] - f_target
    print(f"detuning_measured_mhz = {detuning / 1e6:.3f}")
    if params is not None:
        print(f"detuning_model_mhz = {(tune['f_a'] + params['pull_hz'] - f_target) / 1e6:.3f}")
    readings = {}
    runs = {0.0: (waves.vector(data, "time"), waves.vector(data, "v(vtune)"))}
    runs.update(detuned)
    for offset, (t, vtune) in sorted(runs.items()):
        name = f"{offset / 1e6:+.0f}" if offset else "preset"
        shifted = detuning - offset
        try:
            if abs(shifted) < lock["bracket_hz"] / 2:
                raise BenchError(f"the detuning ({shifted / 1e6:.2f} MHz) lies inside the lock range's reading "
                                 f"error ({lock['bracket_hz'] / 2e6:.2f} MHz)")
            sign, move = tune_direction(t, vtune, tune["kv_hz_per_v"], shifted)
        except BenchError as error:
            print(f"tune_sign: {name} reading not made: {error}")
            continue
        print(f"tune_sign, target {name}: detuning {shifted / 1e6:+.2f} MHz, vtune moves {move * 1e3:+.2f} mV, "
              f"sign {sign}")
        readings[offset] = (sign, move)
    if not readings:
        raise BenchError("no deck showed the loop's direction")
    figures = {"tune_sign": min(sign for sign, _ in readings.values()), "tune_readings": len(readings)}
    if 0.0 in readings:
        figures["vtune_move_mv"] = readings[0.0][1] * 1e3
    return figures


def model_bench(setup, tune, args):
    params, fitted = model_params(setup, tune)
    print_figures(fitted)
    if args.write_params:
        write_params(args.write_params, params)
    if args.bench == "model":
        print_model_rows(setup, params)


def print_lock_place(params):
    """where the model's fit holds core a in its lock range at the preset, in percent of the one-sided
    range from the middle (input above the middle positive); make spd-null reads the transistors'"""
    if params is None:
        print("lock place: not read, since the model was not fitted")
        return
    try:
        found = model_response.response(params, params["vtune_preset_v"])
    except model_response.ResponseError as error:
        print(f"lock place: not read: {error}")
        return
    print(f"lock_place_model_pct = {100 * found['place']:.2f}")


def loop_bench(setup, tune):
    s = setup.spec
    # the transistor deck needs only the tuning run, so it runs beside the model's fits and the
    # transistor lock range that the fit predicts
    with ThreadPoolExecutor(max_workers=2) as pool:
        deck_run = pool.submit(run_loop_deck, setup, tune)
        tune_run = pool.submit(tune_decks, setup, tune)
        try:
            params, fitted = model_params(setup, tune)
        except ERRORS as error:
            # the loop bench's transistor figures stand without the model
            print(f"model: not fitted: {error}")
            params, fitted = None, {}
        predicted = None if params is None else (params["pull_hz"], params["lock_range_hz"])
        try:
            lock = lock_range(setup, tune, predicted)
        except ERRORS as error:
            # without the lock range tune_sign cannot be read; the deck's other figures stand
            print(f"lock range: not read: {error}")
            lock = None
        leads, swap, phase_data, freq_data, cpu = deck_run.result()
        detuned, tune_cpu = tune_run.result()
        cpu += tune_cpu
    print_figures(fitted)
    if lock is not None:
        print_lock_range(lock, tune, params)
    print_lock_place(params)
    print(f"order_read = {int(leads)}")
    print(f"swap_q = {swap}")
    figures = measure_loop(phase_data, freq_data, s["vdd"], s["f_in"])
    try:
        if lock is None:
            raise BenchError("the lock range was not read")
        figures.update(tune_sign(setup, tune, lock, params, phase_data, detuned))
    except BenchError as error:
        print(f"tune_sign: not read: {error}")
    # the comparison with the model must not void the transistor figures: where it cannot be made,
    # its reason is printed and its two figures are left out, so those rows read unmet
    try:
        if params is None:
            raise BenchError("the model was not fitted")
        figures.update(agreement(params, tune["code"], swap, phase_data, freq_data, s["f_in"]))
    except (BenchError, waves.WaveError) as error:
        print(f"agreement: not compared: {error}")
    figures["loop_cpu_min"] = cpu / 60
    figures["transistors"] = count_transistors(setup.netlist + "\n" + setup.top, "malquad_top")
    print_figures(figures)


# the closed loop held with no step until the tanks have settled, which takes over 100 ns at ss -40 C;
# lock is judged over the last LOCK_SPAN and the swing over each SWING_SPAN
T_SETTLED = 300e-9
LOCK_SPAN = 10e-9
SWING_SPAN = 25e-9


def settled_bench(setup, tune):
    path = setup.rundir / "loop_settled.sp"
    path.write_text(loop_deck(setup, tune["code"], tune["mean"], tune["vtune_preset"], "none", t_stop=T_SETTLED))
    cpu = run_batch([path])
    data = waves.read_raw(setup.rundir / "loop_none.raw")
    vdd = setup.spec["vdd"]
    t = waves.vector(data, "time")
    print(f"swap_q = {read_swap(data, vdd)[1]}")
    diff = waves.vector(data, "v(xdut.d_a)") - waves.vector(data, "v(xdut.g_a)")
    for start in np.arange(0.0, T_SETTLED - SWING_SPAN / 2, SWING_SPAN):
        inside = (t >= start) & (t < start + SWING_SPAN)
        print(f"swing_a_{start * 1e9:.0f}ns_v = {0.5 * (diff[inside].max() - diff[inside].min()):.4f}")
    edges = {name: waves.crossings(t, waves.vector(data, f"v({name})"), vdd / 2, "rise") for name in ("i", "q", "ib", "qb")}
    t0, t1 = T_SETTLED - LOCK_SPAN, T_SETTLED
    print(f"settled_lock_err_deg = {waves.wander_deg(edges['i'], input_edges(data), 2, t0, t1):.4f}")
    spacings = waves.spacings_deg(edges["i"], edges["q"], edges["ib"], edges["qb"], t0, t1)
    print(f"settled_quad_err_deg = {waves.quad_error_deg(spacings):.4f}")
    print(f"settled_vtune_v = {waves.window_mean(t, waves.vector(data, 'v(vtune)'), t0, t1):.4f}")
    print(f"settled_cpu_min = {cpu / 60:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop command bench of malquad")
    parser.add_argument("bench", choices=["loop", "model", "params", "tuning", "settled"])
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
        tune = tuning(setup)
        print_tuning(tune)
        if args.bench in ("model", "params"):
            model_bench(setup, tune, args)
        elif args.bench == "loop":
            loop_bench(setup, tune)
        elif args.bench == "settled":
            settled_bench(setup, tune)
        return 0
    except ERRORS as error:
        fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
