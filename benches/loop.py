#!/usr/bin/env python3
"""Closed-loop command bench of Malquad.

    python3 benches/loop.py loop     the corner's tuning run and model fit, the transistor lock range from
                                     the fit's predicted edges, then the whole transistor deck (65 ns, one
                                     run for each step) and the model's agreement on both steps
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
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fits  # noqa: E402
import waves  # noqa: E402
from agreement import agreement  # noqa: E402
from corner import BenchError, Setup  # noqa: E402
from locktrials import lock_range, print_lock_range  # noqa: E402
from loopdeck import count_transistors, measure_loop, run_loop_deck, tune_direction  # noqa: E402
from model import params as model_params_file  # noqa: E402
from modelfit import model_params, write_params  # noqa: E402
from modelrows import print_model_rows  # noqa: E402
from tuning import tuning  # noqa: E402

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


def tune_sign(setup, tune, lock, params, data):
    """zero detuning is the middle of the lock range measured on the transistors at the preset; where
    the preset lies too near it to show a direction, tune_sign is left out"""
    f_target = setup.spec["f_in"] / 2
    detuning = lock["middle_hz"] - f_target
    print(f"detuning_measured_mhz = {detuning / 1e6:.3f}")
    if params is not None:
        print(f"detuning_model_mhz = {(tune['f_a'] + params['pull_hz'] - f_target) / 1e6:.3f}")
    if abs(detuning) < lock["bracket_hz"] / 2:
        raise BenchError(f"the preset detuning ({detuning / 1e6:.2f} MHz) lies inside the lock "
                         f"range's reading error ({lock['bracket_hz'] / 2e6:.2f} MHz)")
    sign, move = tune_direction(waves.vector(data, "time"), waves.vector(data, "v(vtune)"),
                                tune["kv_hz_per_v"], detuning)
    return {"tune_sign": sign, "vtune_move_mv": move * 1e3}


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
        leads, swap, phase_data, freq_data, cpu = deck_run.result()
    print_figures(fitted)
    if lock is not None:
        print_lock_range(lock, tune, params)
    print(f"order_read = {int(leads)}")
    print(f"swap_q = {swap}")
    figures = measure_loop(phase_data, freq_data, s["vdd"], s["f_in"])
    try:
        if lock is None:
            raise BenchError("the lock range was not read")
        figures.update(tune_sign(setup, tune, lock, params, phase_data))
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
