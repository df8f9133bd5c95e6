import math
import re
from pathlib import Path

import pytest
from deckrun import run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "buffer.sp"

SUPPLY = {"ss": 1.71, "tt": 1.8, "ff": 1.89}
INPUT = {"ss": 4.1e9, "tt": 4.0e9, "ff": 3.9e9}
START = 70e-9
PHASES = {"i": 0.0, "ib": math.pi, "q": -math.pi / 2, "qb": math.pi / 2}


def phase_wave(vdd, f, duty, offset, extra=""):
    # tanh square at f, above vdd/2 for exactly `duty` percent of each period
    level = math.cos(math.pi * duty / 100)
    wave = f"{vdd / 2}*(1 + tanh(10*(sin(2*pi*{f}*time + {offset}) - {level})))"
    return wave + extra


def chain(side, vdd, f, duty=None, shift=None, glitch=None, hole=None, dead=None):
    # one amplitude's cores and buffers as ideal waves; tank d - g of each core crosses zero rising
    # where its true phase does
    duty = duty or {}
    shift = shift or {}
    lines = [f".subckt chain_{side} i_p i_n q_p q_n VDD VSS"]
    for core, offset in (("a", 0.0), ("b", -math.pi / 2)):
        fc = f + shift.get(core, 0.0)
        lines.append(f"bd{core} d{core} VSS v = 0.65 + 0.3*sin(2*pi*{fc}*time + {offset})")
        lines.append(f"bg{core} g{core} VSS v = 0.65 - 0.3*sin(2*pi*{fc}*time + {offset})")
    for phase, node in (("i", "i_p"), ("ib", "i_n"), ("q", "q_p"), ("qb", "q_n")):
        core = "a" if phase in ("i", "ib") else "b"
        fc = f + shift.get(core, 0.0)
        extra = ""
        if glitch and glitch[0] == phase:
            extra = f" + {vdd}*exp(-((time - {glitch[1]})/20p)^2)"
        wave = phase_wave(vdd, fc, duty.get(phase, 50.0), PHASES[phase], extra)
        if hole and hole[0] == phase:
            wave = f"({wave})*(1 - exp(-((time - {hole[1]})/{0.35 / f})^8))"
        if dead == phase:
            wave = "0"
        lines.append(f"b{phase} {node} VSS v = {wave}")
    lines.append(f".ends chain_{side}")
    return "\n".join(lines) + "\n"


def stand_in_deck(corner="ss", low=None, high=None):
    vdd = SUPPLY[corner]
    f = INPUT[corner] / 2
    text = DECK.read_text()
    text = re.sub(r"(?ms)^\.subckt chain .*?^\.ends chain\n",
                  lambda _: chain("low", vdd, f, **(low or {})) + chain("high", vdd, f, **(high or {})), text)
    text = text.replace("VDD 0 chain ain=0.2", "VDD 0 chain_low").replace("VDD 0 chain ain=0.6", "VDD 0 chain_high")
    lines = [line for line in text.splitlines() if not line.startswith((".lib", ".include", ".ic"))]
    lines.insert(1, f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def run(tmp_path, deck):
    result, figures = run_deck(tmp_path, deck, timeout=300)
    errors = [line for line in result.stdout.splitlines() if line.startswith("error:")]
    return result, figures, errors


def rising_edge_at(t, f, phase):
    # a time near t where the phase's 50% wave crosses upward
    offset = PHASES[phase]
    cycles = round(f * t + offset / (2 * math.pi))
    return (cycles - offset / (2 * math.pi)) / f


def high_centre_near(t, f, phase):
    return rising_edge_at(t, f, phase) + 0.25 / f


def test_known_duties_and_drift(tmp_path):
    low = {"duty": {"i": 48.0, "ib": 51.0, "q": 49.0, "qb": 50.5}}
    high = {"duty": {"i": 50.0, "ib": 49.5, "q": 52.0, "qb": 50.0}}
    result, figures, errors = run(tmp_path, stand_in_deck("ss", low, high))
    assert result.returncode == 0, result.stdout[-2000:]
    assert errors == []
    assert figures["duty_i_low_pct"] == pytest.approx(48.0, abs=0.02)
    assert figures["duty_ib_low_pct"] == pytest.approx(51.0, abs=0.02)
    assert figures["duty_q_high_pct"] == pytest.approx(52.0, abs=0.02)
    assert figures["duty_min_pct"] == pytest.approx(48.0, abs=0.02)
    assert figures["duty_max_pct"] == pytest.approx(52.0, abs=0.02)
    for name in ("drift_a_low_deg", "drift_b_low_deg", "drift_a_high_deg", "drift_b_high_deg"):
        assert abs(figures[name]) < 0.05


# the worst duty read from the other amplitude and phase, in both orders
def test_worst_in_both_orders(tmp_path):
    low = {"duty": {"i": 47.5}}
    high = {"duty": {"qb": 52.5}}
    _, first, _ = run(tmp_path, stand_in_deck("ss", low, high))
    low = {"duty": {"i": 52.5}}
    high = {"duty": {"qb": 47.5}}
    _, second, _ = run(tmp_path, stand_in_deck("ss", low, high))
    assert (first["duty_min_pct"], first["duty_max_pct"]) == pytest.approx((47.5, 52.5), abs=0.02)
    assert (second["duty_min_pct"], second["duty_max_pct"]) == pytest.approx((47.5, 52.5), abs=0.02)


# a rising edge on the start of the search, and just either side of it, still gives ten whole periods
@pytest.mark.parametrize("nudge", [-1e-12, 0.0, 1e-12])
def test_edge_on_the_window_start(tmp_path, nudge):
    f = INPUT["ss"] / 2
    start = START - 12 / f
    offset = 2 * math.pi * f * (rising_edge_at(start, f, "i") - start - nudge)
    low = {"duty": {"i": 48.0, "ib": 51.0}}
    deck = stand_in_deck("ss", low).replace(f"sin(2*pi*{f}*time + 0.0)", f"sin(2*pi*{f}*time + {offset})")
    result, figures, errors = run(tmp_path, deck)
    assert errors == [], errors
    assert figures["duty_i_low_pct"] == pytest.approx(48.0, abs=0.02)
    assert figures["duty_min_pct"] == pytest.approx(48.0, abs=0.02)
    assert figures["duty_max_pct"] == pytest.approx(51.0, abs=0.02)


# the typical corner runs at the loop bench's 4.0 GHz input
def test_typical_input_frequency(tmp_path):
    result, figures, errors = run(tmp_path, stand_in_deck("tt"))
    assert errors == [], errors
    assert abs(figures["drift_a_low_deg"]) < 0.05
    wrong = stand_in_deck("tt").replace(f"{INPUT['tt'] / 2}*time", f"{4.05e9 / 2}*time")
    result, figures, errors = run(tmp_path, wrong)
    assert "duty_min_pct" not in figures
    assert any("core a at 0.2 Vppd out of lock" in line for line in errors)


# 5 deg over ten periods on core b at 0.6 Vppd, either way; a core above half the input frequency
# ends its ten periods early and reads a negative drift
@pytest.mark.parametrize("sign", [1, -1])
def test_core_out_of_lock(tmp_path, sign):
    f = INPUT["ss"] / 2
    shift = sign * 5 / 360 * f / 10
    result, figures, errors = run(tmp_path, stand_in_deck("ss", high={"shift": {"b": shift}}))
    assert figures["drift_b_high_deg"] == pytest.approx(-sign * 5, abs=0.1)
    assert abs(figures["drift_b_low_deg"]) < 0.05
    assert "duty_min_pct" not in figures and "duty_max_pct" not in figures
    assert len(errors) == 2
    assert errors[0].startswith("error: core b at 0.6 Vppd out of lock")


def test_core_at_the_input_frequency(tmp_path):
    f = INPUT["ss"] / 2
    result, figures, errors = run(tmp_path, stand_in_deck("ss", low={"shift": {"a": f}}))
    assert "duty_min_pct" not in figures
    assert errors[0].startswith("error: core a at 0.2 Vppd out of lock")


def test_extra_edge(tmp_path):
    f = INPUT["ss"] / 2
    glitch = high_centre_near(START - 3e-9, f, "ib") + 0.5 / f
    result, figures, errors = run(tmp_path, stand_in_deck("ss", high={"glitch": ("ib", glitch)}))
    assert "duty_min_pct" not in figures
    assert errors[0] == "error: phase ib at 0.6 Vppd shows 11 rising edges in its ten periods, not 10"


def test_missing_edge(tmp_path):
    f = INPUT["ss"] / 2
    hole = high_centre_near(START - 3e-9, f, "q")
    result, figures, errors = run(tmp_path, stand_in_deck("ss", low={"hole": ("q", hole)}))
    assert "duty_min_pct" not in figures
    assert errors[0] == "error: phase q at 0.2 Vppd shows 9 rising edges in its ten periods, not 10"


def test_dead_phase(tmp_path):
    result, figures, errors = run(tmp_path, stand_in_deck("ss", low={"dead": "qb"}))
    assert "duty_min_pct" not in figures and "duty_qb_low_pct" not in figures
    assert errors[0].startswith("error: phase qb at 0.2 Vppd shows no ten periods after")


# a transient that ends early leaves every figure out
def test_short_transient(tmp_path):
    deck = stand_in_deck("ss").replace("tran 5p 70n 0 5p", "tran 5p 40n 0 5p")
    result, figures, errors = run(tmp_path, deck)
    assert not any(name.startswith(("duty", "drift")) for name in figures)
    stopped = re.match(r"error: the transient stopped at (\S+) s of 70 ns$", errors[0])
    assert float(stopped.group(1)) == pytest.approx(40e-9)
