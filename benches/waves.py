import numpy as np
from spicelib import RawRead


class WaveError(Exception):
    pass


def read_raw(path):
    """Vectors of the last plot of an ngspice raw file (ascii or binary), names lower-cased. A transient
    plot gives real vectors from 'time'; an AC plot gives a real 'frequency' and complex vectors."""
    try:
        with open(path, "rb") as f:
            blob = f.read()
    except OSError as e:
        raise WaveError(f"{path}: cannot read ({e.strerror})") from None
    if not blob.strip():
        raise WaveError(f"{path}: empty raw file")
    if not blob.startswith(b"Title:"):
        raise WaveError(f"{path}: garbled header, expected 'Title:' at the start, found {blob[:40]!r}")
    binary = b"\nBinary:\n" in blob
    if binary and b"\nValues:\n" in blob:
        raise WaveError(f"{path}: mixes binary and ascii plots")
    if not binary:
        points = _ascii_points(blob, path)

    # spicelib signals a garbled file by SpiceReadException and by plain ValueError, KeyError and others
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as e:
        raise WaveError(f"{path}: truncated or garbled raw file ({type(e).__name__}: {e})") from None
    if not raw.plots:
        raise WaveError(f"{path}: truncated header (no 'Values:' or 'Binary:' line)")
    # spicelib also drops, without a word, anything after a plot that has no 'Binary:' or 'Values:' line
    if not binary and points != [plot.nPoints for plot in raw.plots]:
        raise WaveError(f"{path}: garbled ascii data, {points} points in the plots against 'No. Points' "
                        f"{[plot.nPoints for plot in raw.plots]}")
    # spicelib reads a plot from where the one before ends by its own count, so a wrong count shows here
    for number, each in enumerate(raw.plots, 1):
        if not each.header[0].startswith("Title:"):
            raise WaveError(f"{path}: garbled data before plot {number}, which starts {each.header[0][:40]!r}")
    plot = raw.plots[-1]
    names = _variables(plot, path)
    flags = [flag.lower() for flag in plot.flags]
    complex_data = "complex" in flags
    if complex_data == ("real" in flags):
        raise WaveError(f"{path}: garbled header, flags {plot.get_raw_property('Flags')!r}")
    axis = "frequency" if complex_data else "time"
    if names[0] != axis:
        raise WaveError(f"{path}: not a transient or AC plot ({plot.get_plot_name()}), first vector is "
                        f"{names[0]!r}, and 'time' must lead real data, 'frequency' complex data")
    if binary:
        _check_binary_end(blob, plot.nPoints, len(names) * (16 if complex_data else 8), path)

    data = {}
    for name, trace_name in zip(names, plot.get_trace_names()):
        # get_wave() returns abs() of 'time' (for an LTspice bug), so the stored data is taken as it is
        column = np.array(plot.get_trace(trace_name).data, dtype=complex if complex_data else float)
        if not np.all(np.isfinite(column)):
            raise WaveError(f"{path}: vector {name!r} holds non-finite values")
        data[name] = column
    if complex_data:
        if np.any(data[axis].imag != 0):
            raise WaveError(f"{path}: garbled data, 'frequency' is not real")
        data[axis] = data[axis].real.copy()
    if np.any(np.diff(data[axis]) < 0):
        raise WaveError(f"{path}: garbled data, {axis!r} goes backwards")
    return data


def _variables(plot, path):
    lines = plot.header[plot.header.index("Variables:") + 1:-1]
    for index, line in enumerate(lines):
        if line.split()[:1] != [str(index)]:
            raise WaveError(f"{path}: garbled variable line {line.strip()[:40]!r}")
    names = [name.lower() for name in plot.get_trace_names()]
    if len(names) != plot.nVariables:
        raise WaveError(f"{path}: garbled header, {len(names)} variable lines for 'No. Variables' "
                        f"{plot.nVariables}")
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated vector names in {names}")
    return names


def _check_binary_end(blob, points, point_size, path):
    # spicelib ignores whatever follows the last plot when it holds no 'Binary:' line
    start = blob.rindex(b"\nBinary:\n") + len(b"\nBinary:\n")
    past = len(blob) - start - points * point_size
    if past:
        raise WaveError(f"{path}: garbled binary data, {past} bytes past 'No. Points' {points}")


def _ascii_points(blob, path):
    """Points in each plot of an ascii file. ngspice writes a point as one line a vector and a blank
    line, and spicelib loops forever when any other line follows a plot's last value, so the layout is
    checked before spicelib reads the file."""
    lines = [line.rstrip("\r") for line in blob.decode("latin-1").split("\n")]
    counts = []
    k = 0
    while k < len(lines):
        header = k
        while k < len(lines) and lines[k] != "Values:":
            k += 1
        if k == len(lines):
            raise WaveError(f"{path}: truncated header (no 'Values:' or 'Binary:' line)")
        try:
            width = k - lines.index("Variables:", header, k) - 1
        except ValueError:
            raise WaveError(f"{path}: garbled header, no 'Variables:' line") from None
        k += 1
        count = 0
        run = 0
        while k < len(lines) and not lines[k].startswith("Title:"):
            if lines[k].strip():
                run += 1
            elif run:
                if run != width:
                    raise WaveError(f"{path}: truncated or garbled ascii data, a point of {run} lines "
                                    f"for {width} vectors")
                count += 1
                run = 0
            k += 1
        if run:
            raise WaveError(f"{path}: truncated or garbled ascii data, no blank line after the last point")
        counts.append(count)
    return counts


def vector(data, name):
    key = name.lower()
    if key not in data:
        raise WaveError(f"no vector {name!r}; the plot holds {', '.join(sorted(data))}")
    return data[key]


def _wave(t, v, what):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise WaveError(f"{what}: time and value differ in shape ({t.shape} and {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveError(f"{what}: non-finite samples")
    if np.any(np.diff(t) < 0):
        raise WaveError(f"{what}: time goes backwards")
    return t, v


def _window(t0, t1):
    if not t1 > t0:
        raise WaveError(f"empty window [{t0:g}, {t1:g}] s")


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise WaveError(f"{what}: edge times must be a finite list")
    if np.any(np.diff(edges) <= 0):
        raise WaveError(f"{what}: edge times must increase")
    return edges


def crossings(t, v, level, edge):
    """Times of rising or falling crossings of level, interpolated between samples."""
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _wave(t, v, f"crossings of {level:g}")
    side = np.sign(v - level)
    nonzero = np.flatnonzero(side)
    if nonzero.size == 0:
        return np.empty(0)
    # a sample exactly at level keeps the side of the one before it, so it is not counted twice
    carry = np.maximum.accumulate(np.where(side != 0, np.arange(side.size), 0))
    side = side[carry]
    side[:nonzero[0]] = side[nonzero[0]]
    step = np.diff(side)
    k = np.flatnonzero(step > 0 if edge == "rise" else step < 0)
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def _in(edges, t0, t1):
    return edges[(edges >= t0) & (edges <= t1)]


def frequency(t, v, level, t0, t1):
    """Hz, mean period over the whole cycles between rising crossings in [t0, t1]."""
    _window(t0, t1)
    rise = _in(crossings(t, v, level, "rise"), t0, t1)
    if rise.size < 3:
        raise WaveError(f"frequency: {rise.size} rising crossings of {level:g} in [{t0:g}, {t1:g}] s, need 3")
    return float((rise.size - 1) / (rise[-1] - rise[0]))


def duty(t, v, level, t0, t1):
    """High time over period, over the whole periods between rising crossings in [t0, t1]."""
    _window(t0, t1)
    rise = _in(crossings(t, v, level, "rise"), t0, t1)
    if rise.size < 3:
        raise WaveError(f"duty: {rise.size} rising crossings of {level:g} in [{t0:g}, {t1:g}] s, need 3")
    fall = crossings(t, v, level, "fall")
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    if fall.size != rise.size - 1:
        raise WaveError(f"duty: {fall.size} falling crossings in {rise.size - 1} periods in [{t0:g}, {t1:g}] s")
    return float(np.sum(fall - rise[:-1]) / (rise[-1] - rise[0]))


def edge_share(tank_edges, edges, t0, t1):
    """Share of the tank's whole periods in [t0, t1] (between its rising crossings) that hold at least
    one rising edge of the output."""
    _window(t0, t1)
    tank = _in(_edges(tank_edges, "edge_share tank"), t0, t1)
    edges = _edges(edges, "edge_share")
    if tank.size < 3:
        raise WaveError(f"edge_share: {tank.size} rising crossings of the tank in [{t0:g}, {t1:g}] s, need 3")
    first = np.searchsorted(edges, tank[:-1], side="left")
    after = np.searchsorted(edges, tank[1:], side="left")
    return float(np.mean(after > first))


def phase_against(t_edges, ref_edges, ratio):
    """Degrees of each edge in its own cycle: the reference's cumulative phase divided by ratio, unwrapped."""
    if not ratio > 0:
        raise WaveError(f"phase_against: ratio must be positive, not {ratio}")
    ref = _edges(ref_edges, "phase_against reference")
    edges = _edges(t_edges, "phase_against")
    if ref.size < 2:
        raise WaveError(f"phase_against: {ref.size} reference edges, need 2")
    edges = edges[(edges >= ref[0]) & (edges <= ref[-1])]
    k = np.clip(np.searchsorted(ref, edges, side="right") - 1, 0, ref.size - 2)
    cycles = k + (edges - ref[k]) / (ref[k + 1] - ref[k])
    own = np.mod(360.0 * cycles / ratio, 360.0)
    return np.unwrap(own, period=360.0)


def wander_deg(t_edges, ref_edges, ratio, t0, t1):
    """Max minus min of phase_against over the edges in [t0, t1]; a slip or lost lock reads large."""
    _window(t0, t1)
    edges = _in(_edges(t_edges, "wander_deg"), t0, t1)
    phase = phase_against(edges, ref_edges, ratio)
    if phase.size < 3:
        raise WaveError(f"wander_deg: {phase.size} edges in [{t0:g}, {t1:g}] s inside the reference's span, "
                        f"need 3")
    return float(phase.max() - phase.min())


def spacings_deg(i, q, ib, qb, t0, t1):
    """Mean rising-edge spacings I->Q, Q->Ib, Ib->Qb, Qb->I in degrees of I's mean period in [t0, t1]."""
    _window(t0, t1)
    names = ("I", "Q", "Ib", "Qb")
    phases = [_edges(e, f"spacings_deg {n}") for e, n in zip((i, q, ib, qb), names)]
    inside = [_in(e, t0, t1) for e in phases]
    if inside[0].size < 2:
        raise WaveError(f"spacings_deg: {inside[0].size} edges of I in [{t0:g}, {t1:g}] s, need 2")
    period = (inside[0][-1] - inside[0][0]) / (inside[0].size - 1)
    for n, e in zip(names, inside):
        if abs(e.size - inside[0].size) > 1:
            raise WaveError(f"spacings_deg: {e.size} edges of {n} in [{t0:g}, {t1:g}] s against "
                            f"{inside[0].size} of I")
        interval = np.diff(e) / period
        if np.any(interval > 1.5):
            raise WaveError(f"spacings_deg: {n} misses edges in [{t0:g}, {t1:g}] s")
        if np.any(interval < 0.5):
            raise WaveError(f"spacings_deg: {n} has extra edges in [{t0:g}, {t1:g}] s")
    result = []
    for a in range(4):
        b = (a + 1) % 4
        # pair edges by index from the first edge of b after the first of a, so no edge of b is skipped
        first = np.searchsorted(phases[a], inside[a][0])
        shift = np.searchsorted(phases[b], inside[a][0], side="right") - first
        j = first + np.arange(inside[a].size)
        j = j[j + shift < phases[b].size]
        if j.size == 0:
            raise WaveError(f"spacings_deg: no edge of {names[b]} after those of {names[a]} in [{t0:g}, {t1:g}] s")
        gap = (phases[b][j + shift] - phases[a][j]) / period
        if np.any(np.abs(gap - gap[0]) > 0.5):
            raise WaveError(f"spacings_deg: edges of {names[b]} do not follow those of {names[a]} one for one "
                            f"in [{t0:g}, {t1:g}] s")
        result.append(float(np.mod(360.0 * np.mean(gap), 360.0)))
    return result


def quad_error_deg(spacings):
    s = np.asarray(spacings, dtype=float)
    if s.shape != (4,) or not np.all(np.isfinite(s)):
        raise WaveError(f"quad_error_deg: need four finite spacings, not {spacings!r}")
    return float(np.max(np.abs(s - 90.0)))


def window_mean(t, v, t0, t1, what="window_mean"):
    """time average over [t0, t1], trapezoids between samples and the ends interpolated"""
    _window(t0, t1)
    t, v = _wave(t, v, what)
    if t0 < t[0] or t1 > t[-1]:
        raise WaveError(f"{what}: window [{t0:g}, {t1:g}] s outside the data [{t[0]:g}, {t[-1]:g}] s")
    inner = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inner], [t1]))
    vs = np.concatenate(([np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]))
    return float(np.sum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts)) / (t1 - t0))


def mean_power_mw(t, i_supply, vdd, t0, t1):
    """mW delivered by a supply source over [t0, t1]; ngspice's i(vdd) is negative while it delivers."""
    if not vdd > 0:
        raise WaveError(f"mean_power_mw: vdd must be positive, not {vdd}")
    mean = -window_mean(t, i_supply, t0, t1, "mean_power_mw")
    if mean < 0:
        raise WaveError(f"mean_power_mw: the source absorbs {-vdd * mean * 1e3:.4g} mW on average in "
                        f"[{t0:g}, {t1:g}] s; pass the supply source's own current i(vdd)")
    return float(vdd * mean * 1e3)
