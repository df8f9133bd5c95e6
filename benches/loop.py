#!/usr/bin/env python3
"""Closed-loop command bench of Malquad.

    python3 benches/loop.py loop     the corner's tuning run and model fit, the transistor lock range from
                                     the fit's predicted edges, then the whole transistor deck (90 ns) and
                                     the model's agreement on its two steps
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
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fits  # noqa: E402
import numpy as np  # noqa: E402
import waves  # noqa: E402
from agreement import agreement  # noqa: E402
from corner import BenchError, Setup  # noqa: E402
from locktrials import lock_range, print_lock_range  # noqa: E402
from loopdeck import (FREQ_STEP_HZ, T_FREQ, T_STOP, count_transistors, measure_loop, run_loop_deck,  # noqa: E402
                      tune_direction)
from model import params as model_params_file  # noqa: E402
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


def step_direction(t, vtune, kv, step_hz, t_step, t_end, span=8e-9):
    """1 where vtune turns, after an input frequency step, the way that carries the core's frequency
    with the input, -1 the other way; and the change of vtune's rate in V/s. The rate over the last span
    before the step is taken from the rate over the last span of the run, because vtune is still
    settling from the steps before it: a frequency step bends vtune's course more as the phase error
    ramps, while an earlier transient's rate dies away"""
    if kv == 0 or step_hz == 0:
        raise BenchError("a zero kv or step cannot show the loop's sign")
    rates = []
    for end in (t_step, t_end):
        mask = (t >= end - span) & (t <= end)
        if mask.sum() < 10:
            raise BenchError("too few vtune samples about the frequency step")
        rates.append(float(np.polyfit(t[mask], vtune[mask], 1)[0]))
    turn = rates[1] - rates[0]
    if turn == 0.0:
        raise BenchError("vtune's course did not change after the frequency step")
    wanted = math.copysign(1.0, step_hz / kv)
    return (1 if math.copysign(1.0, turn) == wanted else -1), turn


def tune_sign(setup, tune, lock, params, data):
    """read two ways: vtune's move from the preset, where the preset's detuning (zero detuning being
    the middle of the lock range measured on the transistors) is wide enough to show a direction, and
    vtune's move after the input's frequency step, which detunes the core by half the step whatever the
    preset. tune_sign is the lower of the readings made"""
    f_target = setup.spec["f_in"] / 2
    readings = {}
    t, vtune = waves.vector(data, "time"), waves.vector(data, "v(vtune)")
    if lock is None:
        print("tune_sign: preset reading not made: the lock range was not read")
    else:
        detuning = lock["middle_hz"] - f_target
        print(f"detuning_measured_mhz = {detuning / 1e6:.3f}")
        if params is not None:
            print(f"detuning_model_mhz = {(tune['f_a'] + params['pull_hz'] - f_target) / 1e6:.3f}")
        try:
            if abs(detuning) < lock["bracket_hz"] / 2:
                raise BenchError(f"the preset detuning ({detuning / 1e6:.2f} MHz) lies inside the lock "
                                 f"range's reading error ({lock['bracket_hz'] / 2e6:.2f} MHz)")
            sign, move = tune_direction(t, vtune, tune["kv_hz_per_v"], detuning)
            readings["tune_sign_preset"] = sign
            readings["vtune_move_mv"] = move * 1e3
        except BenchError as error:
            print(f"tune_sign: preset reading not made: {error}")
    try:
        sign, move = step_direction(t, vtune, tune["kv_hz_per_v"], FREQ_STEP_HZ, T_FREQ, T_STOP)
        readings["tune_sign_step"] = sign
        readings["vtune_step_turn_mv_per_ns"] = move * 1e-6
    except BenchError as error:
        print(f"tune_sign: step reading not made: {error}")
    signs = [value for name, value in readings.items() if name.startswith("tune_sign_")]
    if not signs:
        raise BenchError("neither the preset nor the frequency step gave a reading")
    readings["tune_sign"] = min(signs)
    return readings


def model_bench(setup, tune, args):
    params, fitted = model_params(setup, tune)
    print_figures(fitted)
    if args.write_params:
        write_params(args.write_params, params)
    if args.bench == "model":
        print_model_rows(setup, params)


def loop_bench(setup, tune):
    s = setup.spec
    # the transistor deck needs only the tuning run, so it runs beside the model's fits and the
    # transistor lock range that the fit predicts
    with ThreadPoolExecutor(max_workers=1) as pool:
        deck_run = pool.submit(run_loop_deck, setup, tune)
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
        leads, swap, data, cpu = deck_run.result()
    print_figures(fitted)
    if lock is not None:
        print_lock_range(lock, tune, params)
    print(f"order_read = {int(leads)}")
    print(f"swap_q = {swap}")
    figures = measure_loop(data, s["vdd"], s["f_in"])
    try:
        figures.update(tune_sign(setup, tune, lock, params, data))
    except BenchError as error:
        print(f"tune_sign: not read: {error}")
    # the comparison with the model must not void the transistor figures: where it cannot be made,
    # its reason is printed and its two figures are left out, so those rows read unmet
    try:
        if params is None:
            raise BenchError("the model was not fitted")
        figures.update(agreement(params, tune["code"], swap, data, s["f_in"]))
    except (BenchError, waves.WaveError) as error:
        print(f"agreement: not compared: {error}")
    figures["loop_cpu_min"] = cpu / 60
    figures["transistors"] = count_transistors(setup.netlist + "\n" + setup.top, "malquad_top")
    print_figures(figures)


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
        tune = tuning(setup)
        print_tuning(tune)
        if args.bench in ("model", "params"):
            model_bench(setup, tune, args)
        elif args.bench == "loop":
            loop_bench(setup, tune)
        return 0
    except ERRORS as error:
        fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
