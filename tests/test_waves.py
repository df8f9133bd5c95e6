import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from waves import (WaveError, crossings, duty, edge_share, frequency, mean_power_mw, phase_against, quad_error_deg,  # noqa: E402
                   read_raw, spacings_deg, vector, wander_deg)

CASES = Path(__file__).resolve().parent / "cases"
ASCII = CASES / "sine_ascii.rawfile"
BINARY = CASES / "sine_binary.rawfile"
TWO_PLOTS = CASES / "two_plots.rawfile"
TWO_PLOTS_ASCII = CASES / "two_plots_ascii.rawfile"
AC_ASCII = CASES / "ac_complex.rawfile"
AC_BINARY = CASES / "ac_complex_binary.rawfile"


def uneven_time(t_stop, seed=1):
    # steps of 0.3 to 4 ps in random order, as ngspice's step control gives
    steps = np.random.default_rng(seed).uniform(0.3e-12, 4e-12, int(t_stop / 1e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def square(t, f, high, edge=20e-12):
    # trapezoid 0 to 1.8 V, high for the fraction `high` of each period measured at 0.9 V
    x = np.mod(t, 1 / f)
    rise = np.clip(x / edge, 0, 1)
    fall = np.clip((x - high / f) / edge, 0, 1)
    return 1.8 * (rise - fall)


@pytest.mark.parametrize("path", [ASCII, BINARY])
def test_read_raw_sine(path):
    data = read_raw(path)
    assert list(data) == ["time", "v(sine)", "v(square)", "i(vdd)"]
    t = data["time"]
    assert t.size == 261 and t[-1] == pytest.approx(2e-9)
    assert np.interp(125e-12, t, data["v(sine)"]) == pytest.approx(1.3, abs=2e-3)
    assert np.interp(375e-12, t, data["v(sine)"]) == pytest.approx(0.5, abs=2e-3)
    assert frequency(t, data["v(sine)"], 0.9, 0, 2e-9) == pytest.approx(2e9, rel=1e-3)
    assert duty(t, data["v(square)"], 0.9, 0, 2e-9) == pytest.approx(0.300, abs=0.002)
    assert mean_power_mw(t, data["i(vdd)"], 1.8, 0, 2e-9) == pytest.approx(1.8, rel=1e-3)


def test_ascii_and_binary_agree():
    a, b = read_raw(ASCII), read_raw(BINARY)
    for name in a:
        assert np.allclose(a[name], b[name], rtol=1e-12, atol=1e-18)


@pytest.mark.parametrize("path", [TWO_PLOTS, TWO_PLOTS_ASCII])
def test_last_plot_is_read(tmp_path, path):
    data = read_raw(path)
    assert frequency(data["time"], data["v(sine)"], 0.9, 0, 2e-9) == pytest.approx(2e9, rel=1e-3)
    blob = path.read_bytes()
    first = tmp_path / "first.rawfile"
    first.write_bytes(blob[:blob.index(b"Title:", 1)])
    data = read_raw(first)
    falls = crossings(data["time"], data["v(sine)"], 0.9, "fall")
    assert np.diff(falls) == pytest.approx([1e-9], rel=1e-3)


@pytest.mark.parametrize("path", [AC_ASCII, AC_BINARY])
def test_read_raw_ac(path):
    data = read_raw(path)
    assert list(data) == ["frequency", "v(out)", "i(vin)"]
    f = data["frequency"]
    assert f.dtype == float and f == pytest.approx(np.logspace(6, 9, 7), rel=1e-9)
    # 1k into 1p from a 1 V source; i(vin) flows into the source's positive node
    s = 2j * np.pi * f
    assert data["v(out)"] == pytest.approx(1 / (1 + s * 1e-9), rel=1e-9)
    assert data["i(vin)"] == pytest.approx(-1 / (1e3 + 1 / (s * 1e-12)), rel=1e-9)
    assert abs(data["v(out)"][-1]) == pytest.approx(0.1572, abs=1e-4)
    assert np.degrees(np.angle(data["v(out)"][-1])) == pytest.approx(-80.96, abs=0.01)


def test_ac_ascii_and_binary_agree():
    a, b = read_raw(AC_ASCII), read_raw(AC_BINARY)
    for name in a:
        assert np.allclose(a[name], b[name], rtol=1e-12, atol=1e-18)


def test_vector():
    data = read_raw(ASCII)
    assert vector(data, "V(Sine)") is data["v(sine)"]
    with pytest.raises(WaveError, match=r"v\(clk\).*i\(vdd\).*v\(sine\)"):
        vector(data, "v(clk)")
    with pytest.raises(WaveError, match=r"i\(vin\)"):
        vector(read_raw(AC_BINARY), "i(vdd)")


def test_refused_files(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        read_raw(tmp_path / "missing.rawfile")
    empty = tmp_path / "empty.rawfile"
    empty.write_bytes(b"")
    with pytest.raises(WaveError, match="empty"):
        read_raw(empty)
    mixed = tmp_path / "mixed.rawfile"
    mixed.write_bytes(BINARY.read_bytes() + ASCII.read_bytes())
    with pytest.raises(WaveError, match="mixes binary and ascii"):
        read_raw(mixed)


def garbled(tmp_path, source, change):
    copy = tmp_path / source.name
    copy.write_bytes(change(source.read_bytes()))
    return copy


def last_point_extra(blob):
    # a fifth value in the last point, with no blank line before the one that ends it
    return blob.rstrip(b"\n") + b"\n\t1.000000000000000e+00\n\n"


@pytest.mark.parametrize("source, change, message", [
    (BINARY, lambda b: b[:-100], "Not enough data in the binary section"),
    (BINARY, lambda b: b + b"\0" * 24, "24 bytes past 'No. Points' 261"),
    (BINARY, lambda b: b + b"\0" * 8, "8 bytes past 'No. Points' 261"),
    (BINARY, lambda b: b[:150], "truncated header"),
    (BINARY, lambda b: b.replace(b"No. Variables: 4", b"No. Variables: x"), "int.*'x'"),
    (BINARY, lambda b: b.replace(b"No. Variables: 4", b"No. Variables: 5"), "4 variable lines for 'No. Variables' 5"),
    (BINARY, lambda b: b.replace(b"\t2\tv(square)", b"\t7\tv(square)"), "variable line"),
    (BINARY, lambda b: b.replace(b"\tv(square)", b"\tv(sine)"), "'v\\(sine\\)' occurs more than once"),
    (ASCII, lambda b: b.replace(b"\tv(square)", b"\tv(sine)"), "repeated vector names"),
    (BINARY, lambda b: b.replace(b"Flags: real", b"Flags: "), "flags"),
    (TWO_PLOTS, lambda b: b[:b.index(b"Title:", 1) + 120], "bytes past 'No. Points' 261"),
    (TWO_PLOTS, lambda b: b[:b.index(b"Title:", 1)] + b"\0" * 8 + b[b.index(b"Title:", 1):], "before plot 2"),
    (TWO_PLOTS, lambda b: b[:b.index(b"Title:", 1) - 8] + b[b.index(b"Title:", 1):], "before plot 2"),
    (AC_BINARY, lambda b: b.replace(b"\tfrequency\tfrequency", b"\tv-sweep\tvoltage"), "not a transient or AC plot"),
    (AC_BINARY, lambda b: b.replace(b"Flags: complex", b"Flags: real   "), "'frequency' complex data"),
    (ASCII, lambda b: b[:len(b) // 2], "truncated or garbled ascii"),
    (ASCII, lambda b: b.replace(b"\t1.800000000000000e+00", b"\t1.8oooooooooooooe+00", 1), "convert string to float"),
    (ASCII, lambda b: b.replace(b"Title:", b"Tilte:"), "Title"),
    (ASCII, lambda b: b.replace(b"Flags: real", b"Flags: "), "flags"),
    (ASCII, lambda b: b.replace(b"No. Points: 261", b"No. Points: 200"), r"\[261\] points .* \[200\]"),
    (ASCII, lambda b: b.replace(b"No. Points: 261", b"No. Points: 262"), "end of file"),
    (ASCII, last_point_extra, "a point of 5 lines for 4 vectors"),
    (ASCII, lambda b: b + b"xyz\n", "a point of 1 lines for 4 vectors"),
    (ASCII, lambda b: b[:-2], "no blank line after the last point"),
    (ASCII, lambda b: b.replace(b" 7\t", b" 8\t", 1), "not in sequence"),
    (TWO_PLOTS_ASCII, lambda b: b[:b.index(b"Title:", 1) + 120], "truncated header"),
    (AC_ASCII, lambda b: b.replace(b",-1.552230961346477e-01", b""), "not a complex value"),
    (AC_ASCII, lambda b: b.replace(b"1.000000000000000e+06,0.0", b"1.000000000000000e+06,1.0"), "'frequency' is not real"),
    (ASCII, lambda b: b.replace(b" 1\t1.000000000000000e-13", b" 1\t-1.000000000000000e-13"), "'time' goes backwards"),
    (ASCII, lambda b: b.replace(b"\t1.800000000000000e-02", b"\tnan", 1), r"'v\(square\)' holds non-finite"),
])
def test_garbled_files(tmp_path, source, change, message):
    with pytest.raises(WaveError, match=message):
        read_raw(garbled(tmp_path, source, change))


def test_crossings_interpolate():
    t = uneven_time(5e-9)
    v = 0.9 + 0.4 * np.sin(2 * np.pi * 2e9 * t + 0.3)
    rise = crossings(t, v, 0.9, "rise")
    fall = crossings(t, v, 0.9, "fall")
    t_rise = (np.arange(1, 11) - 0.3 / (2 * np.pi)) / 2e9
    assert rise == pytest.approx(t_rise[t_rise < t[-1]], abs=0.05e-12)
    assert fall == pytest.approx(t_rise[t_rise < t[-1]] - 0.25e-9, abs=0.05e-12)


def test_crossings_sample_on_level():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0, 1.0, 0.0])
    assert list(crossings(t, v, 1.0, "rise")) == [1.0]
    assert list(crossings(t, v, 1.0, "fall")) == [3.0]
    start = np.array([1.0, 1.0, 2.0, 0.0, 2.0])
    assert list(crossings(t[:5], start, 1.0, "rise")) == [3.5]
    assert list(crossings(t[:5], start, 1.0, "fall")) == [2.5]
    with pytest.raises(WaveError, match="'up'"):
        crossings(t, v, 1.0, "up")


def test_frequency_and_duty():
    t = uneven_time(10e-9)
    sine = 0.9 + 0.4 * np.sin(2 * np.pi * 2e9 * t)
    assert frequency(t, sine, 0.9, 1e-9, 9e-9) == pytest.approx(2e9, rel=1e-3)
    assert frequency(t, square(t, 2e9, 0.3), 0.9, 1e-9, 9e-9) == pytest.approx(2e9, rel=1e-3)
    assert duty(t, square(t, 2e9, 0.3), 0.9, 1e-9, 9e-9) == pytest.approx(0.300, abs=0.002)
    assert duty(t, square(t, 2e9, 0.7), 0.9, 1e-9, 9e-9) == pytest.approx(0.700, abs=0.002)


def test_frequency_in_window():
    t = uneven_time(10e-9)
    phase = np.where(t < 5e-9, 2e9 * t, 2e9 * 5e-9 + 2.5e9 * (t - 5e-9))
    v = 0.9 + 0.4 * np.sin(2 * np.pi * phase)
    assert frequency(t, v, 0.9, 0.1e-9, 4.9e-9) == pytest.approx(2.0e9, rel=1e-3)
    assert frequency(t, v, 0.9, 5.1e-9, 9.9e-9) == pytest.approx(2.5e9, rel=1e-3)


def test_failed_measurements():
    t = uneven_time(10e-9)
    flat = np.full_like(t, 0.2)
    sine = 0.9 + 0.4 * np.sin(2 * np.pi * 2e9 * t)
    with pytest.raises(WaveError, match="0 rising"):
        frequency(t, flat, 0.9, 0, 10e-9)
    with pytest.raises(WaveError, match="2 rising"):
        frequency(t, sine, 0.9, 1.1e-9, 2.2e-9)
    with pytest.raises(WaveError, match="0 rising"):
        duty(t, flat, 0.9, 0, 10e-9)
    with pytest.raises(WaveError, match="empty window"):
        frequency(t, sine, 0.9, 5e-9, 5e-9)
    with pytest.raises(WaveError, match="shape"):
        frequency(t, sine[:-1], 0.9, 0, 10e-9)


def clock_edges(f, t_stop, phase_deg=0.0):
    n = np.arange(int(t_stop * f) + 1)
    return (n + np.broadcast_to(phase_deg, n.shape) / 360.0) / f


def test_phase_against_divider():
    ref = clock_edges(4e9, 20e-9)
    i = clock_edges(2e9, 25e-9, 30.0)
    phase = phase_against(i, ref, 2)
    assert phase.size == 40
    assert phase == pytest.approx(np.full(40, 30.0), abs=1e-6)
    late = clock_edges(2e9, 20e-9, 210.0)
    assert phase_against(late, ref, 2) == pytest.approx(np.full(40, 210.0), abs=1e-6)
    assert phase_against(i, clock_edges(2e9, 20e-9, 20.0), 1) == pytest.approx(np.full(40, 10.0), abs=1e-6)


def test_wander_ramp():
    ref = clock_edges(4e9, 60e-9)
    n = np.arange(120)
    own = 1.0 * n * 0.5  # 1 deg/ns at 0.5 ns a cycle
    i = (n + (100.0 + own) / 360.0) / 2e9
    assert wander_deg(i, ref, 2, 30e-9, 40e-9) == pytest.approx(10.0, abs=0.5)
    assert wander_deg(i, ref, 2, 0, 60e-9) == pytest.approx(59.5, abs=0.5)
    across = (n + (325.0 + own) / 360.0) / 2e9  # through 360 at 35 ns
    assert wander_deg(across, ref, 2, 30.4e-9, 40.6e-9) == pytest.approx(10.0, abs=0.5)


@pytest.mark.parametrize("where", [0, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_wander_extreme_early_and_late(where, sign):
    ref = clock_edges(4e9, 20e-9)
    offset = np.full(20, 45.0)
    offset[where] += sign * 7.0
    i = (np.arange(20) + 10 + offset / 360.0) / 2e9
    assert wander_deg(i, ref, 2, 0, 20e-9) == pytest.approx(7.0, abs=1e-6)


def test_wander_slip_and_lost_lock():
    ref = clock_edges(4e9, 20e-9)
    n = np.arange(30)
    slip = (2 * n + (n >= 15) + 0.1) / 4e9
    assert wander_deg(slip, ref, 2, 1e-9, 14e-9) >= 179.9
    free = clock_edges(2.1e9, 19e-9, 20.0)
    count = np.count_nonzero((free >= 5e-9) & (free <= 15e-9))
    drift = 360.0 * (1 - 4.0 / (2 * 2.1))
    assert wander_deg(free, ref, 2, 5e-9, 15e-9) == pytest.approx((count - 1) * drift, abs=0.1)
    with pytest.raises(WaveError, match="2 edges"):
        wander_deg(free, ref, 2, 5e-9, 6e-9)


def quadrature(offsets, f=1.95e9, t_stop=20e-9):
    return [clock_edges(f, t_stop, d) for d in offsets]


def test_spacings_known():
    spacings = spacings_deg(*quadrature([0, 93, 180, 270]), 2e-9, 15e-9)
    assert spacings == pytest.approx([93, 87, 90, 90], abs=1e-6)
    assert quad_error_deg(spacings) == pytest.approx(3.0, abs=1e-6)


def test_spacings_wrong_order():
    spacings = spacings_deg(*quadrature([0, 270, 180, 90]), 2e-9, 15e-9)
    assert spacings == pytest.approx([270, 270, 270, 270], abs=1e-6)
    assert quad_error_deg(spacings) == pytest.approx(180.0, abs=1e-6)


def test_spacing_near_zero():
    # Q on I's edges, 1 deg early and late by turns: reads 0 (or 360), not 180
    i, q, ib, qb = quadrature([0, 0, 180, 180])
    q = q + np.where(np.arange(q.size) % 2, 1.0, -1.0) / 360.0 / 1.95e9
    first = spacings_deg(i, q, ib, qb, 2e-9, 15e-9)[0]
    assert min(first, 360.0 - first) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("spacings, worst", [
    ([95, 88, 90, 87], 5), ([90, 88, 87, 95], 5), ([84, 92, 91, 93], 6), ([93, 91, 92, 84], 6),
])
def test_quad_error_picks_worst(spacings, worst):
    assert quad_error_deg(spacings) == pytest.approx(worst)


def test_spacings_missing_edges():
    i, q, ib, qb = quadrature([0, 90, 180, 270])
    with pytest.raises(WaveError, match="edges of Q"):
        spacings_deg(i, q[q < 8e-9], ib, qb, 2e-9, 15e-9)
    with pytest.raises(WaveError, match="Ib misses edges"):
        spacings_deg(i, q, np.delete(ib, 12), qb, 2e-9, 15.2e-9)
    with pytest.raises(WaveError, match="Qb has extra edges"):
        spacings_deg(i, q, ib, np.sort(np.append(qb, 6.6e-9)), 2e-9, 15.2e-9)
    with pytest.raises(WaveError, match="edges of Ib do not follow those of Q"):
        spacings_deg(i, q, np.delete(ib, 29), qb, 2e-9, 15.2e-9)
    with pytest.raises(WaveError, match="edges of I"):
        spacings_deg(i, q, ib, qb, 25e-9, 30e-9)
    with pytest.raises(WaveError, match="four"):
        quad_error_deg([90, 90, 90])


def test_mean_power():
    t = uneven_time(10e-9)
    # 2 mA for a quarter of each 1 ns, sampled densely there, so a plain mean of samples reads high
    dense = (np.arange(0, 10e-9, 1e-9)[:, None] + np.linspace(0, 0.3e-9, 200)).ravel()
    t = np.unique(np.concatenate((t, dense)))
    i = -square(t, 1e9, 0.25) / 1.8 * 2e-3
    assert -1.8e3 * np.mean(i[(t >= 1e-9) & (t <= 9e-9)]) > 1.0
    assert mean_power_mw(t, i, 1.8, 1e-9, 9e-9) == pytest.approx(0.9, rel=2e-3)
    assert mean_power_mw(t, i - 1e-3, 1.8, 1.3e-9, 8.3e-9) == pytest.approx(2.7, rel=2e-3)
    with pytest.raises(WaveError, match="absorbs"):
        mean_power_mw(t, -i, 1.8, 1e-9, 9e-9)
    with pytest.raises(WaveError, match="outside the data"):
        mean_power_mw(t, i, 1.8, 1e-9, 11e-9)


def test_edge_share():
    t = uneven_time(12e-9)
    tank = np.sin(2 * np.pi * 2e9 * t)
    # the output lags the tank by a third of a period and is read against the tank's own crossings
    out = square(t - 167e-12, 2e9, 0.5)
    tank_edges = crossings(t, tank, 0.0, "rise")
    assert edge_share(tank_edges, crossings(t, out, 0.9, "rise"), 2e-9, 12e-9) == pytest.approx(1.0)
    # every other edge missing reads a half, and the arguments do not commute
    half = square(t - 167e-12, 1e9, 0.5)
    half_edges = crossings(t, half, 0.9, "rise")
    assert edge_share(tank_edges, half_edges, 2e-9, 12e-9) == pytest.approx(0.5, abs=0.06)
    assert edge_share(half_edges, tank_edges, 2e-9, 12e-9) == pytest.approx(1.0)
    # an output that stops at 7 ns gives the periods before it
    stopping = np.where(t < 7e-9, out, 0.0)
    share = edge_share(tank_edges, crossings(t, stopping, 0.9, "rise"), 2e-9, 12e-9)
    assert share == pytest.approx(10 / 19, abs=0.06)
    assert edge_share(tank_edges, np.empty(0), 2e-9, 12e-9) == 0.0


def test_edge_share_refuses():
    tank = np.arange(0, 10e-9, 0.5e-9)
    with pytest.raises(WaveError, match="rising crossings of the tank"):
        edge_share(tank, tank, 9.2e-9, 10e-9)
    with pytest.raises(WaveError, match="must increase"):
        edge_share(tank, tank[::-1], 0, 10e-9)
    with pytest.raises(WaveError, match="empty window"):
        edge_share(tank, tank, 5e-9, 5e-9)
    with pytest.raises(WaveError, match="finite"):
        edge_share(tank, np.array([1e-9, np.nan]), 0, 10e-9)
