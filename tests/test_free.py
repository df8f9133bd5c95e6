import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import free  # noqa: E402
from corner import BenchError  # noqa: E402
from rawfile import write_transient  # noqa: E402
from waves import WaveError  # noqa: E402


def bank(top, step=25e6, half_band=45e6, skew=0.0):
    """band(code, tap) of a bank whose preset frequency starts at top and falls by step a code; core b
    runs skew above core a"""
    def band(code, tap):
        centre = top - step * code
        f = centre - half_band if tap == "high" else centre + half_band
        return (f, f + skew)
    return band


def expected(band):
    return [code for code in range(free.CODES)
            if min(band(code, "high")) <= free.F_OUT_HIGH + free.BAND_MARGIN
            and max(band(code, "low")) >= free.F_OUT_LOW - free.BAND_MARGIN]


@pytest.mark.parametrize("top", [2.10e9, 2.20e9, 2.30e9, 2.40e9])
def test_band_codes_match_every_code_judged(top):
    band = bank(top)
    asked = []
    codes = free.band_codes(band, asked.append)
    assert codes == expected(band) and len(codes) >= 4
    # two searches of at most five steps, each with one trial a step on its own tap
    taps = [sorted(tap for _, tap in batch) for batch in asked]
    assert len(asked) <= 5 and all(tapped in (["high", "low"], ["high"], ["low"]) for tapped in taps)


def test_band_codes_count_both_cores():
    # core b 30 MHz above core a widens the span at the slow end only
    skewed = bank(2.15e9, skew=30e6)
    assert free.band_codes(skewed, lambda codes: None) == expected(skewed) == list(range(2, 12))
    assert expected(bank(2.15e9)) == list(range(2, 11))


def test_band_codes_use_each_tap():
    # a narrow band: the taps swapped would keep fewer codes
    band = bank(2.15e9, step=10e6, half_band=10e6)
    swapped = lambda code, tap: band(code, "low" if tap == "high" else "high")  # noqa: E731
    assert free.band_codes(band, lambda codes: None) == expected(band) == list(range(8, 16))
    assert expected(swapped) == list(range(10, 16))


@pytest.mark.parametrize("top, message", [(2.6e9, "reaches down"), (1.85e9, "reaches up")])
def test_band_codes_fail_beyond_the_bank(top, message):
    with pytest.raises(BenchError, match=message):
        free.band_codes(bank(top), lambda codes: None)


def test_band_codes_fail_on_a_gap():
    # steps of 200 MHz and bands of 20 MHz jump over the range
    with pytest.raises(BenchError, match="skip"):
        free.band_codes(bank(2.10e9, step=200e6, half_band=10e6), lambda codes: None)


@pytest.mark.parametrize("values, name", [({"a": 0.5, "b": 1.0}, "a"), ({"a": 1.0, "b": 0.5}, "b")])
def test_least_in_either_order(values, name):
    assert free.least(values) == (name, values[name])


def test_least_of_nothing():
    with pytest.raises(BenchError):
        free.least({})


def free_run(path, stop_b=None, skip_q=False, f=2e9, t_stop=20e-9):
    t = np.linspace(0, t_stop, 8001)
    vectors = {"time": t}
    for core, lag in (("a", 0.0), ("b", 0.25 / f)):
        swing = 0.3 * np.sin(2 * np.pi * f * (t - lag))
        if core == "b" and stop_b is not None:
            swing = np.where(t < stop_b, swing, 0.0)
        vectors[f"v(d_{core})"] = 0.8 + swing / 2
        vectors[f"v(g_{core})"] = 0.8 - swing / 2
    for phase, shift in (("i", 0.1), ("ib", 0.6), ("q", 0.35), ("qb", 0.85)):
        wave = 1.8 * (np.mod(f * t - shift, 1.0) < 0.5)
        if phase == "q" and skip_q:
            wave = np.where(np.mod(f * t - shift, 2.0) < 1.0, wave, 0.0)
        if phase in ("q", "qb") and stop_b is not None:
            wave = np.where(t < stop_b, wave, 0.0)
        vectors[f"v({phase})"] = wave
    write_transient(path, vectors)


def test_read_free_known_run(tmp_path):
    free_run(tmp_path / "free.raw")
    found = free.read_free(tmp_path / "free.raw", 1.8, 20e-9)
    assert found["swing_a"] == pytest.approx(0.3, rel=0.01) and found["mean_b"] == pytest.approx(0.8, abs=1e-3)
    assert found["f_a"] == pytest.approx(2e9, rel=1e-3) and found["stopped"] == []
    assert all(found[f"share_{phase}"] == pytest.approx(1.0) for phase in free.PHASES)


def test_read_free_missing_edges(tmp_path):
    free_run(tmp_path / "free.raw", skip_q=True)
    found = free.read_free(tmp_path / "free.raw", 1.8, 20e-9)
    assert found["share_q"] == pytest.approx(0.5, abs=0.06)
    assert found["share_qb"] == pytest.approx(1.0) and found["share_i"] == pytest.approx(1.0)


def test_read_free_stopped_core(tmp_path):
    free_run(tmp_path / "free.raw", stop_b=8e-9)
    found = free.read_free(tmp_path / "free.raw", 1.8, 20e-9)
    assert found["share_q"] == 0.0 and found["share_qb"] == 0.0 and found["f_b"] is None
    assert found["share_i"] == pytest.approx(1.0) and "core b" in found["stopped"][0]


def test_read_free_fails_on_missing_or_garbled_runs(tmp_path):
    with pytest.raises(WaveError):
        free.read_free(tmp_path / "none.raw", 1.8, 20e-9)
    (tmp_path / "garbled.raw").write_text("Title: free\nNo. Variables: two\n")
    with pytest.raises(WaveError):
        free.read_free(tmp_path / "garbled.raw", 1.8, 20e-9)
    write_transient(tmp_path / "short.raw", {"time": np.linspace(0, 1e-9, 11), "v(d_a)": np.zeros(11)})
    with pytest.raises(WaveError, match="no vector"):
        free.read_free(tmp_path / "short.raw", 1.8, 1e-9)


class FakeSetup:
    spec = {"vdd": 1.71, "temp": -40}
    header = "* ss\n"
    netlist = ""
    top = ""
    bringup = False


def test_free_deck_is_the_search_state():
    deck = free.free_deck(FakeSetup(), 5, None, free.T_RUN)
    assert "vinj inj_en 0 0" in deck and "bvt vtune 0 v = v(vd_rep)" in deck
    assert "vb0 b0 0 1.71" in deck and "vb1 b1 0 0" in deck and "vb2 b2 0 1.71" in deck and "vb3 b3 0 0" in deck
    assert "vt6 t6 0 1.71" in deck and "vt5 t5 0 0" in deck
    assert "xbi d_a g_a low low low low vdd ib_c2ci i ib vdd 0 cml2cmos" in deck
    assert ".tran 2e-11 1.5000e-07 0 2e-11" in deck
    tapped = free.free_deck(FakeSetup(), 5, 0.285, free.T_BAND)
    assert "vvt vtune 0 0.28500" in tapped and "bvt" not in tapped


def alone_run(path, skip=None, f=free.ALONE_F, t_stop=free.T_ALONE):
    t = np.linspace(0, t_stop, 16001)
    source = 0.07 * np.sin(2 * np.pi * f * t)
    vectors = {"time": t, "v(sp)": 0.83 + source, "v(sn)": 0.83 - source}
    for phase, shift in (("i", 0.2), ("ib", 0.7)):
        wave = 1.8 * (np.mod(f * t - shift, 1.0) < 0.5)
        if phase == skip:
            wave = np.where(np.mod(f * t - shift, 2.0) < 1.0, wave, 0.0)
        vectors[f"v({phase})"] = wave
    write_transient(path, vectors)


def test_read_alone(tmp_path):
    alone_run(tmp_path / "alone.raw")
    assert free.read_alone(tmp_path / "alone.raw", 1.8, free.T_ALONE) == pytest.approx({"i": 1.0, "ib": 1.0})
    alone_run(tmp_path / "half.raw", skip="ib")
    found = free.read_alone(tmp_path / "half.raw", 1.8, free.T_ALONE)
    assert found["i"] == pytest.approx(1.0) and found["ib"] == pytest.approx(0.5, abs=0.06)
    assert free.least(found) == ("ib", pytest.approx(0.5, abs=0.06))
    alone_run(tmp_path / "half_i.raw", skip="i")
    found = free.read_alone(tmp_path / "half_i.raw", 1.8, free.T_ALONE)
    assert found["ib"] == pytest.approx(1.0) and found["i"] == pytest.approx(0.5, abs=0.06)
    assert free.least(found) == ("i", pytest.approx(0.5, abs=0.06))
    with pytest.raises(WaveError):
        free.read_alone(tmp_path / "none.raw", 1.8, free.T_ALONE)


def test_alone_deck():
    deck = free.alone_deck(FakeSetup())
    assert "bsp sp 0 v = 0.83 + 0.07*sin(2*pi*2.050000e+09*time)" in deck
    assert "rsp sp in_p 50" in deck and "xbi in_p in_n low low low low vdd ib_c2ci i ib vdd 0 cml2cmos" in deck
    assert ".tran 5e-12 4.0000e-08 0 5e-12" in deck


def test_require_falling():
    free.require_falling([2.07e9, 2.04e9, 2.00e9])
    for frequencies in ([2.07e9, 2.08e9, 2.00e9], [2.07e9, 2.04e9, 2.04e9]):
        with pytest.raises(free.BenchError):
            free.require_falling(frequencies)
