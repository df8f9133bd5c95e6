import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import fits  # noqa: E402


def test_harmonic_reads_amplitude_and_phase():
    f = 2e9
    t = np.linspace(0, 3e-9, 30001)
    y = 0.3 * np.cos(2 * math.pi * f * t + 0.7) + 0.1 * np.cos(4 * math.pi * f * t) + 0.05
    c = fits.harmonic(t, y, f, 0.2e-9, 2.9e-9)
    assert abs(c) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(c) == pytest.approx(0.7, abs=1e-3)


def test_harmonic_needs_a_whole_cycle_inside_the_data():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(fits.FitError):
        fits.harmonic(t, np.zeros_like(t), 2e9, 0.0, 0.3e-9)
    with pytest.raises(fits.FitError):
        fits.harmonic(t, np.zeros_like(t), 2e9, 0.5e-9, 2e-9)


def test_tank_phasors_turn_to_the_tank_frame():
    f, w = 2e9, 2 * math.pi * 2e9
    t = np.linspace(0, 4e-9, 40001)
    d = 0.80 + 0.19 * np.cos(w * t + 1.0)
    g = 0.81 + 0.15 * np.cos(w * t + 1.0 + math.pi - 0.55)
    tank = fits.tank_phasors(t, d, g, f, 0.5e-9, 3.5e-9)
    across = 0.19 - 0.15 * np.exp(1j * (math.pi - 0.55))
    assert tank["amplitude"] == pytest.approx(abs(across), rel=1e-4)
    assert tank["d"] - tank["g"] == pytest.approx(abs(across), abs=1e-5)
    assert abs(tank["d"]) == pytest.approx(0.19, rel=1e-4)
    assert abs(tank["g"]) == pytest.approx(0.15, rel=1e-4)
    # the gate leads the drain's opposite by 0.55 rad
    assert np.angle(-tank["g"] / tank["d"]) == pytest.approx(-0.55, abs=1e-4)
    assert (tank["mean_d"], tank["mean_g"]) == pytest.approx((0.80, 0.81), abs=1e-5)
    with pytest.raises(fits.FitError):
        fits.tank_phasors(t, np.full_like(t, 0.8), np.full_like(t, 0.8), f, 0.5e-9, 3.5e-9)
    with pytest.raises(fits.FitError):
        fits.tank_phasors(t, d[:-1], g, f, 0.5e-9, 3.5e-9)


def _sources(deck):
    """value against time of each forced tank source in a deck, its growth left out"""
    found = {}
    pattern = re.compile(r"^b\S+ (\S+) 0 v = (\S+) \+ (\S+)\*sin\(2\*pi\*(\S+)\*time \+ (\S+)\)"
                         r"\*\(1 - exp\(-time/100p\)\)$")
    for line in deck.splitlines():
        match = pattern.match(line)
        if match:
            node = match.group(1)
            mean, peak, freq, phase = (float(x) for x in match.groups()[1:])
            found[node] = lambda t, m=mean, p=peak, f=freq, ph=phase: m + p * np.sin(2 * math.pi * f * t + ph)
    return found


def test_forced_deck_forces_both_tanks_at_each_phase():
    f, w = 2e9, 2 * math.pi * 2e9
    t = np.linspace(0, 2e-9, 2001)
    tank = {"mean_d": 0.80, "mean_g": 0.81, "d": 0.20 * np.exp(0.3j), "g": 0.20 * np.exp(0.3j) - 0.35,
            "amplitude": 0.35}
    deck = fits.forced_deck("* head", 1.8, 2 * f, 0.2, 0.9, tank, thetas=(0.0, 30.0, 60.0))
    sources = _sources(deck)
    for k, theta in enumerate((0.0, 30.0, 60.0)):
        across = sources[f"da{k}"](t) - sources[f"ga{k}"](t)
        assert across == pytest.approx(-0.01 + 0.35 * np.cos(w * t + math.radians(theta)), abs=1e-4)
        # core B a quarter cycle behind
        across_b = sources[f"db{k}"](t) - sources[f"gb{k}"](t)
        assert across_b == pytest.approx(-0.01 + 0.35 * np.sin(w * t + math.radians(theta)), abs=1e-4)
        assert np.mean(sources[f"ga{k}"](t)) == pytest.approx(0.81, abs=1e-4)
    # three running copies, injection off and three stop levels; A's switch behind its series source
    assert len(sources) == 4 * (3 + 1 + 3)
    assert re.search(r"^vm6 da6 sa6 0$", deck, re.M)
    assert re.search(r"^xsa6 rx_p6 sa6 ga6 inj6 vdd 0 inj_gm$", deck, re.M)
    assert re.search(r"^vinj3 inj3 0 0$", deck, re.M)
    assert re.search(r"^vsp4 sp4 0 0\.95000$", deck, re.M)
    # each receiver drives both switches and the detector
    assert re.search(r"^xsb0 rx_n0 db0 gb0 inj0 vdd 0 inj_gm$", deck, re.M)
    assert re.search(r"^xspd0 rx_p0 rx_n0 da0 ga0 db0 gb0 ", deck, re.M)
    # the copies read for the switch alone carry no detector
    assert not re.search(r"^xspd3 ", deck, re.M)
    assert "v(vs_p2)" in deck and "v(vs_p3)" not in deck
    symmetric = _sources(fits.forced_deck("* head", 1.8, 2 * f, 0.2, 0.9, fits.symmetric_tank(0.8, 0.3),
                                          thetas=(90.0, 120.0, 150.0)))
    assert symmetric["da0"](t) == pytest.approx(0.8 + 0.15 * np.cos(w * t + math.pi / 2), abs=1e-4)
    assert symmetric["ga0"](t) == pytest.approx(0.8 - 0.15 * np.cos(w * t + math.pi / 2), abs=1e-4)


def test_forced_deck_in_parts():
    tank = fits.symmetric_tank(0.8, 0.3)
    part = fits.forced_deck("* head", 1.8, 4e9, 0.2, 0.9, tank, copies=(6, 7, 8, 9))
    assert not re.search(r"^xsa[0-5] ", part, re.M)
    assert re.search(r"^xsa9 ", part, re.M)
    # the receiver is saved on the part's first copy, no detector among the switch-only copies
    assert re.search(r"^\.save i\(vm6\) i\(vm7\) i\(vm8\) i\(vm9\) v\(rx_p6\) v\(rx_n6\)$", part, re.M)
    first = fits.forced_deck("* head", 1.8, 4e9, 0.2, 0.9, tank, copies=(0, 1, 2))
    assert "v(vs_p2)" in first and "v(rx_p0)" in first and "xsa3 " not in first
    with pytest.raises(fits.FitError):
        fits.forced_deck("* head", 1.8, 4e9, 0.2, 0.9, tank, copies=(9, 10))
    with pytest.raises(fits.FitError):
        fits.forced_deck("* head", 1.8, 4e9, 0.2, 0.9, tank, copies=())


def test_switch_current_sign():
    # a capacitor across the tank draws i = C dv/dt = -C a w sin(phi); the series source reads the
    # current into the switch as it is
    f, c, a, theta = 2e9, 50e-15, 0.8, 0.4
    t = np.linspace(0, 2e-9, 20001)
    w = 2 * math.pi * f
    drawn = -c * a * w * np.sin(w * t + theta)
    assert fits.switch_current(t, drawn, f, theta, 0.0, 2e-9) == pytest.approx(-c * a * w, rel=1e-3)
    # a current in phase with the tank has no quadrature part
    assert fits.switch_current(t, 1e-3 * np.cos(w * t + theta), f, theta, 0.0, 2e-9) == pytest.approx(0.0, abs=1e-8)


def test_fit_second_recovers_terms_and_needs_angles():
    th = np.radians(fits.THETAS_DEG)
    values = 1.0 + 2.0 * np.sin(2 * th) - 0.5 * np.cos(2 * th)
    coeffs, residual = fits.fit_second(th, values)
    assert coeffs == pytest.approx([1.0, 2.0, -0.5], abs=1e-9)
    assert residual < 1e-9
    with pytest.raises(fits.FitError):
        fits.fit_second([0.0, math.pi, 2 * math.pi], [1.0, 1.0, 1.0])
    with pytest.raises(fits.FitError):
        fits.fit_second(th[:2], values[:2])
    with pytest.raises(fits.FitError):
        fits.fit_second(th, np.where(th > 1, np.nan, values))


def test_injection_terms_match_the_switch_conductance():
    # G1 = 2.4 mS on 2 pF gives G1 / 4C = 3e8 rad/s, 47.7 MHz one-sided
    g1, c, a = 2.4e-3, 2e-12, 0.8
    s = g1 * a / 2
    terms = fits.injection_terms([0.0, s, 0.0], 0.0, c, a)
    assert terms["lock_range_hz"] == pytest.approx(g1 / (4 * c) / (2 * math.pi), rel=1e-9)
    assert terms["lock_range_hz"] == pytest.approx(47.75e6, rel=1e-3)
    # the middle sits where the phase term is zero on its stable side
    assert terms["theta_mid_rad"] == pytest.approx(math.pi / 2)
    shifted = fits.injection_terms([0.0, 0.0, s], 0.0, c, a)
    assert shifted["theta_mid_rad"] == pytest.approx(math.pi / 4)


def test_injection_middle_is_a_stable_lock_of_the_averaged_equation():
    c, a = 2e-12, 0.8
    s_on = [0.0, 3e-4, -5e-4]
    terms = fits.injection_terms(s_on, 0.0, c, a)
    theta = 0.3
    for _ in range(80000):
        i_s = s_on[0] + s_on[1] * math.sin(2 * theta) + s_on[2] * math.cos(2 * theta)
        theta += 1e-12 * i_s / (2 * c * a)
    assert math.cos(2 * (theta - terms["theta_mid_rad"])) == pytest.approx(1.0, abs=1e-6)


def test_injection_pull_sign():
    # a capacitor across the tank draws a negative quadrature current and lowers the frequency
    c, a = 2e-12, 0.8
    terms = fits.injection_terms([-1e-4, 1e-3, 0.0], 0.0, c, a)
    assert terms["pull_hz"] == pytest.approx(-1e-4 / (2 * c * a) / (2 * math.pi))
    terms = fits.injection_terms([1e-4, 1e-3, 0.0], 3e-4, c, a)
    assert terms["pull_hz"] < 0
    with pytest.raises(fits.FitError):
        fits.injection_terms([0.0, 1e-3, 0.0], 0.0, 0.0, a)


def test_tank_capacitance_from_a_probe():
    l, c, probe = 3e-9, 2.3e-12, 53e-15
    plain = 1 / (2 * math.pi * math.sqrt(l * c))
    probed = 1 / (2 * math.pi * math.sqrt(l * (c + probe)))
    assert fits.tank_capacitance(plain, probed, probe) == pytest.approx(c, rel=1e-9)
    assert fits.tank_capacitance(plain, probed, 2 * probe) == pytest.approx(2 * c, rel=1e-9)
    with pytest.raises(fits.FitError):
        fits.tank_capacitance(probed, plain, probe)
    with pytest.raises(fits.FitError):
        fits.tank_capacitance(plain, probed, 0.0)


def test_bank_fit_follows_one_over_root():
    c0, cu, l = 1.6e-12, 0.04e-12, 3e-9
    f = {code: 1 / (2 * math.pi * math.sqrt(l * (c0 + code * cu))) for code in (4, 8, 12, 15)}
    bank, error = fits.bank_fit(f)
    assert error < 1.0
    assert bank[0] == pytest.approx(1 / (2 * math.pi * math.sqrt(l * c0)), rel=1e-9)
    assert all(bank[k] > bank[k + 1] for k in range(15))
    with pytest.raises(fits.FitError):
        fits.bank_fit({4: 2e9, 8: 1.9e9})
    with pytest.raises(fits.FitError):
        fits.bank_fit({4: 1.8e9, 8: 1.9e9, 12: 2.0e9})


def test_kv_table_in_either_order_and_sign_checked():
    points = [(0.4, 2.03e9), (0.8, 2.01e9), (1.4, 1.99e9)]
    at, kv = fits.kv_table(points)
    assert at == pytest.approx([0.6, 1.1])
    assert kv[0] == pytest.approx(-50e6)
    assert fits.kv_table(points[::-1]) == (at, kv)
    with pytest.raises(fits.FitError):
        fits.kv_table([(0.4, 2.0e9), (0.8, 2.01e9), (1.4, 1.99e9)])
    with pytest.raises(fits.FitError):
        fits.kv_table([(0.4, 2.0e9)])


def test_filter_fit_recovers_its_parts():
    c1, r2, c2 = 5e-12, 2e3, 0.8e-12
    f = np.logspace(4, math.log10(2e8), 50)
    s = 2j * math.pi * f
    z = 1 / (s * c1 + 1 / (r2 + 1 / (s * c2)))
    found = fits.filter_fit(f, z)
    assert found["c1_f"] == pytest.approx(c1, rel=1e-3)
    assert found["r2_ohm"] == pytest.approx(r2, rel=1e-3)
    assert found["c2_f"] == pytest.approx(c2, rel=1e-3)
    with pytest.raises(fits.FitError):
        fits.filter_fit(f, z * (1 + 0.5 * (f > 1e6)))


def test_read_filter_rejects_a_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("\n".join(f"{f:g} {1/f:g} {f:g} {-2/f:g}" for f in (1e4, 1e5, 1e6, 1e7, 1e8, 1e9)))
    f, z = fits.read_filter(good)
    assert z[0] == pytest.approx(1e-4 - 2e-4j)
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2 3\n")
    with pytest.raises(fits.FitError):
        fits.read_filter(bad)
    with pytest.raises(fits.FitError):
        fits.read_filter(tmp_path / "missing.txt")


def test_cubic_fit_and_its_sign():
    v = np.linspace(-0.3, 0.3, 21)
    current = 0.03 * v + 0.01 * v ** 2 - 0.04 * v ** 3
    a1, a2, a3 = fits.cubic_fit(v, -current)
    assert (a1, a2, a3) == pytest.approx((0.03, 0.01, -0.04), rel=1e-6)
    with pytest.raises(fits.FitError):
        fits.cubic_fit(v, current)


def test_coil_values_from_the_netlist():
    text = ".subckt coil_pi a b VSS\n.param lval=3n rser=3.4\nl1 a n1 {lval}\n.ends coil_pi\n"
    assert fits.coil_values(text) == pytest.approx((3e-9, 3.4))
    with pytest.raises(fits.FitError):
        fits.coil_values(".subckt other a b\n.ends\n")
    # a bare 3 is 3 h, outside any coil's range
    with pytest.raises(fits.FitError):
        fits.coil_values(".subckt coil_pi a b VSS\n.param lval=3 rser=3.4\n.ends\n")
    with pytest.raises(fits.FitError):
        fits.coil_values(".subckt coil_pi a b VSS\n.param lval=3n\n.ends\n")
    # q of 11 at 2 ghz: 3.4 ohm in series with 3 nh is 2.4 ms across the tank
    assert fits.tank_loss(3e-9, 3.4, 2e9) == pytest.approx(2.39e-3, rel=1e-2)


def test_pump_line_reads_gm_offset_and_sign():
    v = np.linspace(-0.05, 0.05, 11)
    gm, offset, error = fits.pump_line(v, 185e-6 * v - 2.8e-6)
    assert gm == pytest.approx(185e-6)
    assert offset == pytest.approx(-2.8e-6)
    assert error < 1e-12
    gm, _, _ = fits.pump_line(v[::-1], (185e-6 * v - 2.8e-6)[::-1])
    assert gm == pytest.approx(185e-6)
    with pytest.raises(fits.FitError):
        fits.pump_line(v[:3], v[:3])
