import math

import numpy as np

import waves
from corner import BenchError
from loopdeck import FREQ_STEP_HZ, PHASE_STEP_DEG, T_FREQ, T_PHASE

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


def phase_of_i(data, vdd):
    """time, input edges, I's edges inside them, I's phase against the input and vtune of one run"""
    t = waves.vector(data, "time")
    ref = waves.crossings(t, waves.vector(data, "v(ckin_p)") - waves.vector(data, "v(ckin_n)"), 0.0, "rise")
    edges = waves.crossings(t, waves.vector(data, "v(i)"), vdd / 2, "rise")
    edges = edges[(edges >= ref[0]) & (edges <= ref[-1])]
    return t, ref, edges, waves.phase_against(edges, ref, 2), waves.vector(data, "v(vtune)")


def agreement(params, code, swap, phase_data, freq_data, f_in):
    """the model against the transistors on the phase step's run and on the frequency step's run"""
    figures = {}
    t, ref, edges, phase, vtune = phase_of_i(phase_data, params["vdd"])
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

    t, ref, edges, phase, vtune = phase_of_i(freq_data, params["vdd"])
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


