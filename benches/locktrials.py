import math

import numpy as np

import fits
import waves
from corner import BenchError
from ngspice import run_batch
from tuning import PULL_OFFSET_HZ, tuning_deck

# the transistor lock range at the chosen code and preset: trials 40 ns long, since the switch's bias
# settles with a time constant near 11 ns; a trial holds lock where core A's phase against the
# input moves less than LOCK_DRIFT_DEG between each of three 2 ns windows ending 4 ns apart
LOCK_STOP = 40e-9
LOCK_READS = (32e-9, 36e-9, 40e-9)
LOCK_SPAN = 2e-9
LOCK_DRIFT_DEG = 1.0
LOCK_BRACKET = 8e6
LOCK_FINE = 3e6
LOCK_PASSES = 8
# the model's fit has read the one-sided range 5 to 12% wider than the trials at every corner, so the
# first pair across each edge is centred a little inside the prediction
LOCK_AIM = 0.92
# without the model, the first pass stands about the middle that the configured offset predicts
LOCK_STEP = 40e6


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


def first_lock_trials(f_free, predicted=None):
    """output frequencies of the first pass: a pair LOCK_BRACKET apart across each edge the model
    predicts, predicted being its (pull, one-sided range) in Hz; or, without the model, four trials
    LOCK_STEP apart about the middle the configured offset gives"""
    if predicted is None:
        return [f_free + PULL_OFFSET_HZ + k * LOCK_STEP for k in (-1.5, -0.5, 0.5, 1.5)]
    pull, half = predicted
    if not half > 2 * LOCK_BRACKET:
        raise BenchError(f"the predicted lock range ({half / 1e6:.2f} MHz) is narrower than two brackets")
    middle = f_free + pull
    return [middle + side * (LOCK_AIM * half + k * LOCK_BRACKET / 2) for side in (-1, 1) for k in (-1, 1)]


def side_trial(points, middle, sign, step=LOCK_BRACKET, bracket=LOCK_BRACKET):
    """the next trial for the edge on one side of the predicted middle (sign -1 below, +1 above), or
    None where that edge is bracketed to bracket: a step out from the outermost trial that held where
    none beyond it has lost lock, the middle of a wider bracket, or a step in from the innermost trial
    that lost where none on this side has held"""
    def out(f):
        return (f - middle) * sign
    held = [f for f, (ok, _) in points.items() if ok and out(f) >= 0]
    lost = [f for f, (ok, _) in points.items() if not ok and out(f) > 0]
    # the step doubles with the span already tried on this side, so a far edge costs few passes
    tried = [out(f) for f in held + lost]
    step = max(step, max(tried) - min(tried)) if tried else step
    if held:
        edge = max(held, key=out)
        beyond = [f for f in lost if out(f) > out(edge)]
        if not beyond:
            return edge + sign * step
        nearest = min(beyond, key=out)
        return 0.5 * (edge + nearest) if abs(nearest - edge) > bracket + 1.0 else None
    if not lost:
        raise BenchError("no lock trial on one side of the predicted middle")
    inner = min(lost, key=out)
    return inner - sign * step if out(inner) > step else middle


def next_lock_trials(points, middle, step=LOCK_BRACKET, bracket=LOCK_BRACKET):
    """one trial an edge for the next pass, from side_trial, without repeating a trial"""
    trials = [side_trial(points, middle, sign, step, bracket) for sign in (-1, 1)]
    return list(dict.fromkeys(f for f in trials if f is not None and f not in points))


def lock_range(setup, tune, predicted=None, fine=True):
    """core A's lock range on transistors at the chosen code and the vtune preset, both cores with
    their real loads and the input at 200 mVppd; its middle is zero detuning. Each edge is bracketed
    to LOCK_BRACKET. With fine, where the aim lies within the middle's reading error, both brackets are
    halved down to LOCK_FINE, so the preset's detuning can be told from zero"""
    points = {}
    aim = setup.spec["f_in"] / 2
    guess = tune["f_a"] + (PULL_OFFSET_HZ if predicted is None else predicted[0])
    trials = first_lock_trials(tune["f_a"], predicted)
    bracket = LOCK_BRACKET
    cpu = 0.0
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
        trials = next_lock_trials(points, guess, bracket=bracket)
        if not trials:
            found, error = lock_middle(lock_edges(points))
            if not fine or abs(found - aim) > error or 2 * error <= LOCK_FINE:
                break
            bracket = LOCK_FINE
            trials = next_lock_trials(points, guess, bracket=bracket)
    if trials:
        raise BenchError(f"the lock range's edges were not bracketed to {bracket / 1e6:.0f} MHz in "
                         f"{LOCK_PASSES} passes: " + ", ".join(f"{f / 1e6:.1f} {'held' if ok else 'lost'}"
                                                         for f, (ok, _) in sorted(points.items())))
    edges = lock_edges(points)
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


def print_lock_range(lock, tune, params):
    """the transistor lock range beside the model's, before any step (R7)"""
    print(f"lock_low_ghz = {lock['low_hz'] / 1e9:.5f}")
    print(f"lock_high_ghz = {lock['high_hz'] / 1e9:.5f}")
    print(f"lock_range_mhz = {lock['half_range_hz'] / 1e6:.2f}")
    print(f"lock_bracket_mhz = {lock['bracket_hz'] / 1e6:.2f}")
    print(f"pull_measured_mhz = {(lock['middle_hz'] - tune['f_a']) / 1e6:.2f}")
    # the search counts core b: positive where its aim, set by the configured offset, lies above the
    # free-running frequency of core b that puts the lock range's middle on the target
    pull_counted = lock["middle_hz"] - tune["f_b"]
    print(f"pull_counted_mhz = {pull_counted / 1e6:.2f}")
    print(f"aim_error_mhz = {(pull_counted - PULL_OFFSET_HZ) / 1e6:.2f}")
    print(f"lock_trials = {len(lock['points'])}")
    print(f"lock_cpu_min = {lock['cpu_s'] / 60:.2f}")
    if params is not None:
        print(f"model_over_transistor_lock_range = {params['lock_range_hz'] / lock['half_range_hz']:.4f}")

