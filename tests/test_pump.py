import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pump  # noqa: E402
from corner import BenchError  # noqa: E402
from rawfile import write_transient  # noqa: E402


def test_sample_slope_reads_the_peak_not_the_swing():
    thetas = np.array(pump.THETAS_DEG)
    held = 0.012 + 0.39 * np.cos(2 * np.radians(thetas) + 0.6)
    peak, slope, residual, constant = pump.sample_slope(thetas, held)
    assert peak == pytest.approx(0.39, rel=1e-9)
    assert slope == pytest.approx(2 * 0.39 * math.pi / 180, rel=1e-9)
    assert constant == pytest.approx(0.012, abs=1e-12)
    assert residual < 1e-12


def test_sample_slope_is_a_magnitude_either_way_round():
    thetas = np.array(pump.THETAS_DEG)
    held = 0.2 * np.cos(2 * np.radians(thetas) + 0.3)
    assert pump.sample_slope(thetas, -held)[1] == pytest.approx(pump.sample_slope(thetas, held)[1])


def test_sample_slope_fails_on_a_flat_or_short_sample():
    with pytest.raises(BenchError):
        pump.sample_slope(pump.THETAS_DEG, np.full(4, 0.05))
    with pytest.raises(Exception):
        pump.sample_slope(pump.THETAS_DEG[:2], [0.1, -0.1])
    with pytest.raises(Exception):
        pump.sample_slope(pump.THETAS_DEG, [0.1, float("nan"), -0.1, 0.0])


def test_pump_point_reads_gm_and_offset():
    v = np.linspace(-0.02, 0.02, 9)
    gm, offset, error = pump.pump_point(v, 9.2e-4 * v - 0.75e-6)
    assert gm == pytest.approx(9.2e-4, rel=1e-9)
    assert offset == pytest.approx(-0.75e-6, abs=1e-12)
    assert error < 1e-12
    with pytest.raises(BenchError):
        pump.pump_point(v, -9.2e-4 * v)


def test_offset_degrees_known_answer_and_sign():
    # 1.5 uA on 1 mS is 1.5 mV; at a 400 mV peak the slope is 13.96 mV a degree
    slope = 2 * 0.4 * math.pi / 180
    assert pump.offset_degrees(1.5e-6, 1e-3, slope) == pytest.approx(0.10743, rel=1e-4)
    assert pump.offset_degrees(-1.5e-6, 1e-3, slope) == pytest.approx(-0.10743, rel=1e-4)
    with pytest.raises(BenchError):
        pump.offset_degrees(1e-6, -1e-3, slope)
    with pytest.raises(BenchError):
        pump.offset_degrees(1e-6, 1e-3, 0.0)


def test_worst_keeps_the_sign_in_either_order():
    assert pump.worst({"chop0_low": 0.3, "chop0_high": -0.9}) == ("chop0_high", -0.9)
    assert pump.worst({"chop0_high": -0.9, "chop0_low": 0.3}) == ("chop0_high", -0.9)
    assert pump.worst({"chop1_low": 0.9, "chop1_high": -0.3}) == ("chop1_low", 0.9)
    assert pump.worst({"chop1_high": -0.3, "chop1_low": 0.9}) == ("chop1_low", 0.9)
    with pytest.raises(BenchError):
        pump.worst({})


def test_read_sweep_rejects_a_missing_short_or_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    v = np.linspace(-0.02, 0.02, pump.SWEEP_POINTS)
    np.savetxt(good, np.column_stack([v, 1e-3 * v]))
    read_v, read_i = pump.read_sweep(good)
    assert read_i == pytest.approx(1e-3 * v)
    with pytest.raises(BenchError):
        pump.read_sweep(tmp_path / "missing.txt")
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([v[:-1], v[:-1]]))
    with pytest.raises(BenchError):
        pump.read_sweep(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("e", "x", 3))
    with pytest.raises(BenchError):
        pump.read_sweep(garbled)


def test_tank_inputs_for_every_corner_and_none_other():
    for corner in ("tt", "ss", "ff"):
        tank = pump.tank_inputs(corner)
        assert 0.5 < tank["mean_d"] < 1.2 and 0.1 < tank["amplitude"] < 0.8
        across = tank["d"] - tank["g"]
        assert abs(across.imag) < 1e-12 and across.real == pytest.approx(tank["amplitude"])
        lag = math.degrees(cmath.phase(tank["d"]) - cmath.phase(tank["g"])) % 360
        assert lag == pytest.approx(pump.TANKS[corner][4], abs=1e-6)


def test_tank_inputs_from_known_phasors(monkeypatch):
    # a drain of 0.2 V and a gate of 0.1 V lagging 90 degrees: drain minus gate is 0.2 + 0.1j turned
    # real, so its peak is hypot(0.2, 0.1); a lag of 180 degrees gives symmetric sides
    monkeypatch.setitem(pump.TANKS, "tt", (0.8, 0.7, 0.2, 0.1, 90.0))
    tank = pump.tank_inputs("tt")
    assert tank["amplitude"] == pytest.approx(math.hypot(0.2, 0.1))
    assert abs(tank["d"]) == pytest.approx(0.2) and abs(tank["g"]) == pytest.approx(0.1)
    assert (tank["mean_d"], tank["mean_g"]) == (0.8, 0.7)
    monkeypatch.setitem(pump.TANKS, "tt", (0.8, 0.8, 0.15, 0.15, 180.0))
    tank = pump.tank_inputs("tt")
    assert tank["d"] == pytest.approx(complex(0.15)) and tank["g"] == pytest.approx(complex(-0.15))
    monkeypatch.setitem(pump.TANKS, "tt", (0.8, 0.8, 0.15, -0.15, 180.0))
    with pytest.raises(BenchError):
        pump.tank_inputs("tt")
    with pytest.raises(KeyError):
        pump.tank_inputs("sf")


def test_detector_deck_runs_its_phases_on_one_copy():
    tank = {"mean_d": 0.82, "mean_g": 0.82, "d": complex(0.16), "g": complex(-0.16), "amplitude": 0.32}
    deck = pump.detector_deck("* head", 1.8, 4e9, tank, (1, 3))
    phases = {}
    for line in deck.splitlines():
        match = re.match(r"^b(a|b)d d\w+ 0 v = .*time \+ (\S+) \+ \{theta\}\)", line)
        if match:
            phases[match.group(1)] = float(match.group(2))
    # the drain leads the tank's own phase by a quarter turn; b lags a by a quarter turn
    assert phases["a"] == pytest.approx(math.pi / 2, abs=1e-5)
    assert phases["a"] - phases["b"] == pytest.approx(math.pi / 2, abs=1e-5)
    runs = re.findall(r"^alterparam theta=(\S+)\nreset\ntran \S+ (\S+) 0 \S+\nwrite (\S+)$", deck, re.M)
    assert [float(theta) for theta, _, _ in runs] == pytest.approx([math.pi / 4, 3 * math.pi / 4], abs=1e-8)
    assert all(float(stop) == pytest.approx(50e-9) for _, stop, _ in runs)
    assert [raw for *_, raw in runs] == [pump.raw_name(1), pump.raw_name(3)]
    assert len(re.findall(r"^xcp vs_p vs_n ck_ok valid chop ib_c out vdd 0 cp$", deck, re.M)) == 1
    assert len(re.findall(r"^xilfd rx_p rx_n inj ", deck, re.M)) == 1
    # the phase is the deck's only difference, so every deck draws one mismatch
    other = pump.detector_deck("* head", 1.8, 4e9, tank, (0, 2))
    assert deck.split(".control")[0] == other.split(".control")[0]


def test_start_switch_holds_the_replica_pair_and_lets_go_before_the_windows():
    tank = {"mean_d": 0.82, "mean_g": 0.82, "d": complex(0.16), "g": complex(-0.16), "amplitude": 0.32}
    deck = pump.detector_deck("* head", 1.8, 4e9, tank, (1, 3))
    switches = re.findall(r"^bstart([pn]) (\S+) (\S+) i = (.*)$", deck, re.M)
    assert sorted(side for side, *_ in switches) == ["n", "p"]
    for side, gate, bias, expression in switches:
        assert (gate, bias) == (f"xspd.xrep.g{side}2", "xspd.vb")
        # a volt from gate to bias, with ngspice's sense: current from the first node into the source
        across = expression.replace(f"v({gate})", "1.0").replace(f"v({bias})", "0.0")

        def current(time):
            return eval(across, {"tanh": math.tanh, "time": time})

        assert current(0.0) == pytest.approx(50e-6, rel=1e-6)
        assert current(pump.START_RELEASE_S) == pytest.approx(25e-6, rel=1e-6)
        assert 0 <= current(pump.SETTLE_S - pump.MEASURE_S) < 1e-15


def test_check_one_detector_needs_one_operating_point():
    starts = {0.0: [0.31, 0.30, 1.36, 1.68], 45.0: [0.31, 0.30, 1.36, 1.68],
              90.0: [0.31, 0.30, 1.36, 1.68 + 4e-7], 135.0: [0.31, 0.30, 1.36, 1.68]}
    pump.check_one_detector(starts, "ss sample 1")
    starts[135.0] = [0.31, 0.30, 1.38, 1.66]
    with pytest.raises(BenchError, match=r"ss sample 1: .* 20\.000 mV apart"):
        pump.check_one_detector(starts, "ss sample 1")
    with pytest.raises(BenchError):
        pump.check_one_detector({0.0: [0.31, float("nan")], 45.0: [0.31, 0.30]}, "ss")
    with pytest.raises(BenchError):
        pump.check_one_detector({0.0: [0.31, 0.30]}, "ss")


def test_pump_deck_sweeps_every_tap_in_both_chop_states():
    deck = pump.pump_deck("* head", 1.71, 0.86)
    levels = [float(x) for x in re.findall(r"^alter vo dc = (\S+)$", deck, re.M)]
    chops = [float(x) for x in re.findall(r"^alter vchop dc = (\S+)$", deck, re.M)]
    assert levels == pytest.approx([0.285, 0.855, 1.425] * 2, abs=1e-4)
    assert chops == [0, 0, 0, 1.71, 1.71, 1.71]
    files = re.findall(r"^wrdata (\S+) i\(vo\)$", deck, re.M)
    assert files == [pump.sweep_name(c, t) for c in (0, 1) for t in ("low", "mid", "high")]
    assert "bp vs_p 0 v = 0.8600 + v(dp) / 2" in deck


def test_check_fit_rejects_a_sample_that_is_no_sinusoid():
    pump.check_fit(0.4, 0.039)
    with pytest.raises(BenchError):
        pump.check_fit(0.133, 0.1545)
    with pytest.raises(BenchError):
        pump.check_fit(0.4, float("nan"))


def test_held_windows_reads_the_last_window_and_the_one_before():
    t = np.linspace(0, 34e-9, 3401)
    last, before = pump.held_windows(t, 2e6 * t, 34e-9)
    assert last == pytest.approx(2e6 * 32e-9, rel=1e-9)
    assert before == pytest.approx(2e6 * 28e-9, rel=1e-9)
    falling = pump.held_windows(t, -2e6 * t, 34e-9)
    assert falling[0] - falling[1] == pytest.approx(-8e-3, rel=1e-9)


def test_held_windows_fails_on_a_short_or_empty_run():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(BenchError):
        pump.held_windows(t, t, 34e-9)
    with pytest.raises(BenchError):
        pump.held_windows(np.array([]), np.array([]), 34e-9)


def test_check_settled_names_the_run_and_every_moving_copy():
    pump.check_settled({0.0: 3.9e-4, 45.0: -3.9e-4}, 0.04, "ss sample 2")
    with pytest.raises(BenchError, match=r"ss sample 2: .*\+0\.82 mV at theta 90 deg"):
        pump.check_settled({0.0: 1e-4, 90.0: 8.2e-4}, 0.04, "ss sample 2")
    with pytest.raises(BenchError, match=r"-0\.82 mV at theta 0 deg.*\+0\.50 mV at theta 135 deg"):
        pump.check_settled({0.0: -8.2e-4, 45.0: 1e-4, 135.0: 5e-4}, 0.04, "ss sample 2")
    # a quarter of the peak settles to the same share as the whole
    with pytest.raises(BenchError):
        pump.check_settled({0.0: 3.9e-4}, 0.01, "ss")
    with pytest.raises(BenchError):
        pump.check_settled({0.0: float("nan")}, 0.04, "ss")


def test_recovery_time_of_a_first_order_return():
    # from zero toward 34 uA with tau = 4 ns: within 10% after tau ln 10
    t = np.linspace(0, 200e-9, 20001)
    back, tau, standing = 50e-9, 4e-9, 34e-6
    rising = np.where(t < back, 0.0, standing * (1 - np.exp(-(t - back) / tau)))
    assert pump.recovery_time(t, rising, standing, back, 190e-9) == pytest.approx(tau * math.log(10), rel=1e-3)
    slower = np.where(t < back, 0.0, standing * (1 - np.exp(-(t - back) / (2 * tau))))
    assert pump.recovery_time(t, slower, standing, back, 190e-9) == pytest.approx(2 * tau * math.log(10), rel=1e-3)
    # an overshoot from above comes back the same way, and a mirror that reads negative keeps its sign
    falling = np.where(t < back, 3 * standing, standing * (1 + 2 * np.exp(-(t - back) / tau)))
    assert pump.recovery_time(t, falling, standing, back, 190e-9) == pytest.approx(tau * math.log(20), rel=1e-3)
    assert pump.recovery_time(t, -rising, -standing, back, 190e-9) == pytest.approx(tau * math.log(10), rel=1e-3)


def test_recovery_time_is_zero_for_an_undisturbed_mirror_and_reads_the_last_exit():
    t = np.linspace(0, 100e-9, 1001)
    assert pump.recovery_time(t, np.full_like(t, 34e-6), 34e-6, 20e-9, 90e-9) == 0.0
    # back in the band at 25 ns, out again from 40 to 45 ns: the last exit counts
    current = np.full_like(t, 34e-6)
    current[(t >= 20e-9) & (t < 25e-9)] = 0.0
    current[(t >= 40e-9) & (t < 45e-9)] = 20e-6
    assert pump.recovery_time(t, current, 34e-6, 20e-9, 90e-9) == pytest.approx(25e-9, abs=0.11e-9)


def test_recovery_time_fails_on_a_mirror_that_stays_off_or_a_bad_input():
    t = np.linspace(0, 100e-9, 1001)
    off = np.where(t < 20e-9, 34e-6, 1e-9)
    with pytest.raises(BenchError, match="has not come back"):
        pump.recovery_time(t, off, 34e-6, 20e-9, 90e-9)
    with pytest.raises(BenchError):
        pump.recovery_time(t, off, 0.0, 20e-9, 90e-9)
    with pytest.raises(BenchError):
        pump.recovery_time(t, np.where(t < 50e-9, np.nan, 34e-6), 34e-6, 20e-9, 90e-9)
    with pytest.raises(BenchError):
        pump.recovery_time(t, off[:-1], 34e-6, 20e-9, 90e-9)
    with pytest.raises(BenchError):
        pump.recovery_time(t, off, 34e-6, 20e-9, 120e-9)


def test_step_deck_steps_both_signs_and_returns_to_zero():
    deck = pump.step_deck("* head", 1.8, 0.79)
    pwl = re.search(r"^vdiff dp 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    points = [(float(pwl[k]), float(pwl[k + 1])) for k in range(0, len(pwl), 2)]
    times, stop = pump.step_times()
    levels = {level for _, level in points}
    assert levels == {0.0, pump.STEP_V, -pump.STEP_V}
    for sign, (start, back) in times.items():
        level = pump.STEP_SIGNS[sign] * pump.STEP_V
        assert (start, 0.0) in points and (back, level) in points
        assert (back + pump.STEP_EDGE_S, 0.0) == pytest.approx(points[points.index((back, level)) + 1])
    assert times["pos"][0] < times["pos"][1] < times["neg"][0] < times["neg"][1] < stop
    assert float(re.search(r"^tran \S+ (\S+) ", deck, re.M).group(1)) == pytest.approx(stop)
    saved = re.search(r"^\.save (.*)$", deck, re.M).group(1).split()
    assert all(pump.mirror_vector(name) in saved for name in pump.MIRRORS)
    assert "bp vs_p 0 v = 0.7900 + v(dp) / 2" in deck and "bn vs_n 0 v = 0.7900 - v(dp) / 2" in deck


def test_read_recovery_fails_on_a_missing_run(tmp_path):
    with pytest.raises(pump.ERRORS):
        pump.read_recovery(tmp_path / "step.raw")
    (tmp_path / "garbled.raw").write_text("Title: step\nNo. Variables: two\n")
    with pytest.raises(pump.ERRORS):
        pump.read_recovery(tmp_path / "garbled.raw")


def write_step_raw(path, up, down, t, out=None):
    out = np.zeros_like(t) if out is None else out
    vectors = {"time": t}
    vectors.update({f"i({pump.mirror_vector(name)})": wave for name, wave in (("up", up), ("down", down))})
    vectors["i(vo)"] = out
    write_transient(path, vectors)


@pytest.mark.parametrize("excess, longer", [({"pos": 60e-6, "neg": 30e-6}, "pos"),
                                             ({"pos": 30e-6, "neg": 60e-6}, "neg")])
def test_dead_time_is_the_output_charge_after_the_return_in_the_step_sign(tmp_path, excess, longer):
    # the output leaves rest by the step's sign times A exp(-t / 5 ns) after each return, a charge of
    # A 5 ns, which a 33.5 uA mirror carries in A 5 ns / 33.5 uA
    times, stop = pump.step_times()
    t = np.linspace(0, stop, 52001)
    out = np.full_like(t, 0.5e-6)
    for sign, (start, back) in times.items():
        back += pump.STEP_EDGE_S / 2
        out[(t > start) & (t < back)] = pump.STEP_SIGNS[sign] * 110e-6
        after = (t >= back) & (t < back + pump.STEP_RETURN_S)
        out[after] += pump.STEP_SIGNS[sign] * excess[sign] * np.exp(-(t[after] - back) / 5e-9)
    write_step_raw(tmp_path / "step.raw", np.full_like(t, 33e-6), np.full_like(t, -34e-6), t, out)
    figures, _ = pump.read_recovery(tmp_path / "step.raw")
    for sign in ("pos", "neg"):
        assert figures[f"dead_ns_{sign}"] == pytest.approx(excess[sign] * 5e-9 / 33.5e-6 * 1e9, rel=1e-2)
    assert figures["dead_ns_worst"] == pytest.approx(60e-6 * 5e-9 / 33.5e-6 * 1e9, rel=1e-2)
    assert figures["dead_ns_worst"] == figures[f"dead_ns_{longer}"]
    model = pump.recovery_params(figures)
    assert model["pump_recovery_s"] == pytest.approx(60e-6 * 5e-9 / 33.5e-6, rel=1e-2)
    assert model["pump_standing_a"] == pytest.approx(33.5e-6)


def test_dead_time_fails_without_a_standing_current():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(BenchError):
        pump.dead_time(t, np.zeros_like(t), 0.0, 0.0, 20e-9, 90e-9, 1)
    with pytest.raises(BenchError):
        pump.dead_time(t, np.zeros_like(t), float("nan"), 33e-6, 20e-9, 90e-9, 1)


def test_read_recovery_known_answer_for_each_mirror_and_sign(tmp_path):
    # the up mirror goes off at the positive step's return and comes back with 4 ns, the down mirror
    # with 8 ns after the negative one; each of the others returns with 2 ns
    times, stop = pump.step_times()
    t = np.linspace(0, stop, 52001)
    taus = {("up", "pos"): 4e-9, ("up", "neg"): 2e-9, ("down", "pos"): 2e-9, ("down", "neg"): 8e-9}
    currents = {}
    for name, standing in (("up", 33e-6), ("down", -34e-6)):
        current = np.full_like(t, standing)
        for sign, (start, back) in times.items():
            back += pump.STEP_EDGE_S / 2
            held = (t > start + pump.STEP_EDGE_S) & (t < back)
            current[held] = 0.0
            after = (t >= back) & (t < back + pump.STEP_RETURN_S)
            current[after] = standing * (1 - np.exp(-(t[after] - back) / taus[(name, sign)]))
        currents[name] = current
    write_step_raw(tmp_path / "step.raw", currents["up"], currents["down"], t)
    figures, slowest = pump.read_recovery(tmp_path / "step.raw")
    assert figures["step_standing_ua_up"] == pytest.approx(33.0)
    assert figures["step_standing_ua_down"] == pytest.approx(-34.0)
    for (name, sign), tau in taus.items():
        assert figures[f"recovery_ns_{name}_{sign}"] == pytest.approx(tau * math.log(10) * 1e9, rel=2e-3)
    assert slowest == "down_neg"
    assert figures["recovery_ns_worst"] == pytest.approx(8 * math.log(10), rel=2e-3)
