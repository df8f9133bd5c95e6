import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from quadmeasure import logic_level, node_means, period_waves, quad_offset_deg, trim_step_deg  # noqa: E402
from trimsearch import SEL_DUTY_I, SEL_DUTY_Q, SEL_QUAD, Search, SearchError  # noqa: E402
from waves import WaveError, crossings, quad_error_deg, spacings_deg, window_mean  # noqa: E402

F_OUT = 2.05e9
PERIOD = 1 / F_OUT


def phases(delays_deg, t_stop=6e-9, step=2e-12, edge=30e-12):
    """four trapezoid phases of 0 to 1.71 V, each starting its period at its delay"""
    t = np.arange(0.0, t_stop, step)
    data = {"time": t}
    for node, delay in zip(("i", "q", "ib", "qb"), delays_deg):
        x = np.mod(t - delay / 360 * PERIOD, PERIOD)
        rise = np.clip(x / edge, 0, 1)
        fall = np.clip((x - PERIOD / 2) / edge, 0, 1)
        data[f"v({node})"] = 1.71 * (rise - fall)
    return data


def measured(data, t0=1e-9, t1=5e-9):
    t = data["time"]
    edges = [crossings(t, data[f"v({node})"], 0.855, "rise") for node in ("i", "q", "ib", "qb")]
    return spacings_deg(*edges, t0, t1)


@pytest.mark.parametrize("delays, offset, worst", [
    ([0, 93, 180, 273], 3.0, 3.0),      # q and qb 3 deg late: the trim's error
    ([0, 87, 180, 267], -3.0, 3.0),     # and early
    ([0, 90, 180, 273], 1.5, 3.0),      # qb alone 3 deg late: a duty error of Q
    ([0, 90, 183, 270], -1.5, 3.0),     # ib alone 3 deg late: a duty error of I
])
def test_offset_and_error_known(delays, offset, worst):
    spacings = measured(phases(delays))
    assert quad_offset_deg(spacings) == pytest.approx(offset, abs=0.02)
    assert quad_error_deg(spacings) == pytest.approx(worst, abs=0.02)


def test_offset_swapped_edge():
    # q and qb exchanged: Q 270 deg after I, so the offset reads 180, not 0
    spacings = measured(phases([0, 270, 180, 90]))
    assert quad_offset_deg(spacings) == pytest.approx(180.0, abs=0.02)


def test_offset_refuses_garbled():
    with pytest.raises(WaveError, match="four"):
        quad_offset_deg([90, 90, 90])
    with pytest.raises(WaveError, match="four"):
        quad_offset_deg([90, 90, float("nan"), 90])


def test_period_waves_repeat():
    data = phases([0, 90, 180, 270])
    replay = period_waves(data, PERIOD, 5e-9)
    for node in ("i", "q", "ib", "qb"):
        grid, v = replay[node]
        assert grid[0] == 0 and grid[-1] == pytest.approx(PERIOD)
        assert v[0] == v[-1]
    # q's own rising edge sits a quarter period after i's within the recorded period
    grid, vi = replay["i"]
    _, vq = replay["q"]
    ri = crossings(np.concatenate((grid, grid + PERIOD)), np.concatenate((vi, vi)), 0.855, "rise")
    rq = crossings(np.concatenate((grid, grid + PERIOD)), np.concatenate((vq, vq)), 0.855, "rise")
    gap = np.mod(rq[0] - ri[0], PERIOD) / PERIOD * 360
    assert gap == pytest.approx(90.0, abs=0.5)


def test_period_waves_outside():
    data = phases([0, 90, 180, 270])
    with pytest.raises(WaveError, match="outside"):
        period_waves(data, PERIOD, 7e-9)
    with pytest.raises(WaveError, match="outside"):
        period_waves(data, PERIOD, 0.2e-9)
    del data["v(qb)"]
    with pytest.raises(WaveError, match="qb"):
        period_waves(data, PERIOD, 5e-9)


def test_window_mean_known():
    t = np.linspace(0, 1e-9, 101)
    assert window_mean(t, 2 * t / 1e-9, 0, 1e-9) == pytest.approx(1.0)
    assert window_mean(t, 2 * t / 1e-9, 0.25e-9, 0.75e-9) == pytest.approx(1.0)
    # a square wave high a quarter of the time, between samples
    square = (np.mod(t, 0.2e-9) < 0.05e-9).astype(float)
    assert window_mean(t, square, 0, 1e-9) == pytest.approx(0.25, abs=0.03)
    with pytest.raises(WaveError, match="outside"):
        window_mean(t, square, 0, 2e-9)
    with pytest.raises(WaveError, match="empty"):
        window_mean(t, square, 0.5e-9, 0.5e-9)


def test_node_means_skips():
    t = np.linspace(0, 1e-9, 11)
    data = {"time": t, "v(a)": np.ones(11), "v(x.b)": 2 * np.ones(11), "i(v1)": np.ones(11)}
    assert node_means(data, 0, 1e-9, r"x\.") == {"a": pytest.approx(1.0)}


def test_logic_level():
    assert logic_level(1.7, 1.71) is True
    assert logic_level(0.01, 1.71) is False
    with pytest.raises(WaveError, match="neither"):
        logic_level(0.9, 1.71)
    with pytest.raises(WaveError, match="neither"):
        logic_level(float("nan"), 1.71)
    with pytest.raises(WaveError, match="supply"):
        logic_level(1.0, 0)


@pytest.mark.parametrize("offsets, step", [
    ({60: 1.0, 61: 1.3, 63: 2.0}, 0.3),
    ({60: 1.3, 61: 1.0, 63: 2.0}, 0.3),
    ({40: 0.0, 41: -0.5, 42: -0.6}, 0.5),
    ({40: 0.0, 41: -0.1, 42: -0.6}, 0.5),
])
def test_trim_step_picks_largest(offsets, step):
    assert trim_step_deg(offsets) == pytest.approx(step)


def test_trim_step_needs_neighbours():
    with pytest.raises(WaveError, match="one apart"):
        trim_step_deg({60: 1.0, 62: 1.3})


def ideal(target, offset=0.0, rising=True):
    """qdet on an error that crosses zero at target: positive below it for the quadrature trim,
    positive above it for a duty trim; its output inverts in chop 1, and offset moves the crossing by
    +offset in chop 0 and -offset in chop 1"""
    def decide(code, chop):
        crossing = target + (offset if chop == 0 else -offset)
        positive = code < crossing if rising else code > crossing
        return positive != bool(chop)
    return decide


@pytest.mark.parametrize("target", [0.5, 37.5, 64.5, 100.5, 126.5])
def test_quad_search_finds_crossing(target):
    search = Search(SEL_QUAD)
    # the last code below the crossing, in both chop states
    assert search.run(ideal(target)) == int(target)
    assert len(search.steps) == 14


@pytest.mark.parametrize("which", [SEL_DUTY_I, SEL_DUTY_Q])
@pytest.mark.parametrize("target", [2.5, 8.5, 13.5])
def test_duty_search_finds_crossing(which, target):
    search = Search(which)
    assert search.run(ideal(target, rising=False)) == int(target)
    assert len(search.steps) == 8


def test_search_mean_cancels_offset():
    # the offset puts the two searches 6 codes apart; their mean, rounded up, is the code the
    # search finds with no offset
    search = Search(SEL_QUAD)
    assert search.run(ideal(50.5, offset=3)) == 50
    assert search.kept == [53, 47]
    search = Search(SEL_QUAD)
    assert search.run(ideal(50.5, offset=-3)) == 50
    assert search.kept == [47, 53]
    # an odd sum rounds up
    search = Search(SEL_QUAD)
    assert search.run(ideal(50.75, offset=2.5)) == 51
    assert search.kept == [53, 48]


def test_search_codes_in_order():
    # the logic's order: 64 first in each chop state, then one bit lower each step
    search = Search(SEL_QUAD)
    search.run(ideal(37.5))
    assert [code for chop, code, _ in search.steps[:7]] == [64, 32, 48, 40, 36, 38, 37]
    assert [code for chop, code, _ in search.steps[7:]] == [64, 32, 48, 40, 36, 38, 37]
    assert [chop for chop, _, _ in search.steps] == [0] * 7 + [1] * 7


def test_search_ends():
    # a positive error at every code, as qdet gives it in each chop state
    search = Search(SEL_QUAD)
    assert search.run(lambda code, chop: chop == 0) == 127 and search.at_end
    assert search.kept == [127, 127]
    search = Search(SEL_DUTY_I)
    assert search.run(lambda code, chop: chop == 0) == 0 and search.at_end
    assert search.kept == [0, 0]


def test_search_undoes_chop():
    # a comparator stuck high reads a positive error in chop 0 and a negative one in chop 1
    search = Search(SEL_QUAD)
    assert search.run(lambda code, chop: True) == 64
    assert search.kept == [127, 0]
    # the chop-1 search follows the error, not the comparator's raw bit
    search = Search(SEL_QUAD)
    search.run(ideal(20.5))
    assert search.kept == [20, 20]
    assert [high for chop, _, high in search.steps[7:]] == [1 - high for _, _, high in search.steps[:7]]


def test_search_refuses_garbled():
    search = Search(SEL_QUAD)
    with pytest.raises(SearchError, match="not a bit"):
        search.take(None)
    with pytest.raises(SearchError, match="not a bit"):
        search.take(1)
    with pytest.raises(SearchError, match="select"):
        Search(5)
    search = Search(SEL_DUTY_Q)
    search.run(ideal(8.5, rising=False))
    with pytest.raises(SearchError, match="ended"):
        search.take(True)
