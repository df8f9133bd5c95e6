import re

import numpy as np

import waves

PHASES = ("i", "ib", "q", "qb")


def period_waves(data, period, t_end, points=100):
    """one period of each phase ending at t_end on a uniform grid of points + 1 times, the last value
    made the first so the period repeats without a step"""
    t = waves.vector(data, "time")
    if t_end - period < t[0] or t_end > t[-1] + 1e-15:
        raise waves.WaveError(f"period_waves: [{t_end - period:g}, {t_end:g}] s outside the data "
                              f"[{t[0]:g}, {t[-1]:g}] s")
    grid = np.linspace(0.0, period, points + 1)
    result = {}
    for node in PHASES:
        v = np.interp(t_end - period + grid, t, waves.vector(data, f"v({node})"))
        v[-1] = v[0]
        result[node] = (grid, v)
    return result


def node_means(data, t0, t1, skip):
    """mean of every node voltage in [t0, t1] whose name the pattern skip does not match"""
    t = waves.vector(data, "time")
    pattern = re.compile(skip)
    return {name[2:-1]: waves.window_mean(t, v, t0, t1) for name, v in data.items()
            if name.startswith("v(") and not pattern.search(name)}


def quad_offset_deg(spacings):
    """how far core b sits from quadrature with a: the mean of the I->Q and Ib->Qb spacings less
    90 deg, the error that the xor detector and the quadrature trim act on"""
    s = np.asarray(spacings, dtype=float)
    if s.shape != (4,) or not np.all(np.isfinite(s)):
        raise waves.WaveError(f"quad_offset_deg: need four finite spacings, not {spacings!r}")
    return float(0.5 * (s[0] + s[2]) - 90.0)


def logic_level(value, vdd):
    """a comparator output read as a bit; one between the thresholds fails"""
    if not vdd > 0:
        raise waves.WaveError(f"logic_level: supply {vdd} V")
    if value > 0.8 * vdd:
        return True
    if value < 0.2 * vdd:
        return False
    raise waves.WaveError(f"logic_level: {value:.3f} V is neither high nor low on a {vdd:g} V supply")


def trim_step_deg(offsets):
    """the largest change of the quadrature offset between codes one apart, from {code: offset}"""
    codes = sorted(offsets)
    steps = [abs(offsets[b] - offsets[a]) for a, b in zip(codes, codes[1:]) if b - a == 1]
    if not steps:
        raise waves.WaveError(f"trim_step_deg: no two codes one apart among {codes}")
    return float(max(steps))
