import numpy as np


class WaveError(Exception):
    pass


def read_raw(path):
    """Vectors of the last plot of an ngspice raw file (ascii or binary), names lower-cased."""
    try:
        with open(path, "rb") as f:
            blob = f.read()
    except OSError as e:
        raise WaveError(f"{path}: cannot read ({e.strerror})") from None
    if not blob.strip():
        raise WaveError(f"{path}: empty raw file")
    pos = 0
    plot = None
    while pos < len(blob):
        pos = _skip_blank(blob, pos)
        if pos >= len(blob):
            break
        plot, pos = _read_plot(blob, pos, path)
    return plot


def _skip_blank(blob, pos):
    while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
        pos += 1
    return pos


def _next_line(blob, pos, path):
    end = blob.find(b"\n", pos)
    if end < 0:
        raise WaveError(f"{path}: truncated header (no 'Values:' or 'Binary:' line)")
    return blob[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(blob, pos, path):
    line, pos = _next_line(blob, pos, path)
    if not line.startswith("Title:"):
        raise WaveError(f"{path}: garbled header, expected 'Title:' at a plot's start, found {line[:40]!r}")
    fields = {}
    names = []
    nvars = None
    while True:
        line, pos = _next_line(blob, pos, path)
        key, sep, value = line.partition(":")
        if line.startswith(("\t", " ")) and nvars is not None and len(names) < nvars:
            names.append(_variable(line, len(names), path))
            continue
        if not sep:
            raise WaveError(f"{path}: garbled header line {line[:40]!r}")
        key = key.strip().lower()
        value = value.strip()
        if key in ("values", "binary"):
            break
        fields[key] = value
        if key == "variables":
            nvars = _count(fields, "No. Variables", path)
            if value:
                names.append(_variable(value, 0, path))
    if nvars is None or len(names) != nvars:
        raise WaveError(f"{path}: garbled header, {len(names)} variable lines for 'No. Variables' "
                        f"{fields.get('no. variables')!r}")
    npoints = _count(fields, "No. Points", path)
    flags = fields.get("flags", "").lower().split()
    if "complex" in flags:
        raise WaveError(f"{path}: complex data ({fields.get('plotname', 'unnamed plot')}), "
                        f"only real transient data is read")
    if "real" not in flags:
        raise WaveError(f"{path}: garbled header, flags {fields.get('flags')!r}")
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated vector names in {names}")
    if names[0] != "time":
        raise WaveError(f"{path}: not a transient plot ({fields.get('plotname', 'unnamed plot')}), "
                        f"first vector is {names[0]!r}, not 'time'")
    if key == "binary":  # the line that ended the header
        values, pos = _binary_values(blob, pos, npoints, nvars, path)
    else:
        values, pos = _ascii_values(blob, pos, npoints, nvars, path)
    data = {}
    for k, name in enumerate(names):
        column = values[:, k].copy()
        if not np.all(np.isfinite(column)):
            raise WaveError(f"{path}: vector {name!r} holds non-finite values")
        data[name] = column
    if np.any(np.diff(data["time"]) < 0):
        raise WaveError(f"{path}: garbled data, 'time' goes backwards")
    return data, pos


def _count(fields, key, path):
    try:
        n = int(fields[key.lower()])
    except (KeyError, ValueError):
        raise WaveError(f"{path}: garbled header, {key!r} is {fields.get(key.lower())!r}") from None
    if n < 1:
        raise WaveError(f"{path}: {key!r} is {n}")
    return n


def _variable(line, index, path):
    parts = line.split()
    if len(parts) < 3 or parts[0] != str(index):
        raise WaveError(f"{path}: garbled variable line {line.strip()[:40]!r}")
    return parts[1].lower()


def _binary_values(blob, pos, npoints, nvars, path):
    size = npoints * nvars * 8
    if len(blob) - pos < size:
        raise WaveError(f"{path}: truncated binary data, {len(blob) - pos} bytes for {npoints} points "
                        f"of {nvars} vectors ({size} bytes)")
    values = np.frombuffer(blob, dtype="<f8", count=npoints * nvars, offset=pos).reshape(npoints, nvars)
    pos += size
    rest = _skip_blank(blob, pos)
    if rest < len(blob) and not blob.startswith(b"Title:", rest):
        raise WaveError(f"{path}: garbled binary data, {len(blob) - pos} bytes past 'No. Points' {npoints}")
    return values, pos


def _ascii_values(blob, pos, npoints, nvars, path):
    end = blob.find(b"\nTitle:", pos)
    end = len(blob) if end < 0 else end + 1
    try:
        tokens = blob[pos:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise WaveError(f"{path}: garbled ascii data") from None
    if len(tokens) != npoints * (nvars + 1):
        raise WaveError(f"{path}: truncated or garbled ascii data, {len(tokens)} numbers for {npoints} points "
                        f"of {nvars} vectors")
    if tokens[::nvars + 1] != [str(k) for k in range(npoints)]:
        raise WaveError(f"{path}: garbled ascii data, point indices out of sequence")
    del tokens[::nvars + 1]
    try:
        values = np.array(tokens, dtype=float).reshape(npoints, nvars)
    except ValueError:
        raise WaveError(f"{path}: garbled ascii data, a value is not a real number") from None
    return values, end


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


def mean_power_mw(t, i_supply, vdd, t0, t1):
    """mW delivered by a supply source over [t0, t1]; ngspice's i(vdd) is negative while it delivers."""
    _window(t0, t1)
    t, i = _wave(t, i_supply, "mean_power_mw")
    if not vdd > 0:
        raise WaveError(f"mean_power_mw: vdd must be positive, not {vdd}")
    if t0 < t[0] or t1 > t[-1]:
        raise WaveError(f"mean_power_mw: window [{t0:g}, {t1:g}] s outside the data [{t[0]:g}, {t[-1]:g}] s")
    inner = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inner], [t1]))
    delivered = -np.concatenate(([np.interp(t0, t, i)], i[inner], [np.interp(t1, t, i)]))
    mean = np.sum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(ts)) / (t1 - t0)
    if mean < 0:
        raise WaveError(f"mean_power_mw: the source absorbs {-vdd * mean * 1e3:.4g} mW on average in "
                        f"[{t0:g}, {t1:g}] s; pass the supply source's own current i(vdd)")
    return float(vdd * mean * 1e3)
