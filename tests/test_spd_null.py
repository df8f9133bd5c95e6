import re
from pathlib import Path

import pytest
from deckrun import run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "spd_null.sp"

# a core pair that locks over fc +- half_width with core a's input phase linear in the detuning, and a
# pump whose current crosses zero at null; outside the range core a runs at fc and drifts
STAND_IN = """.subckt unit VDD VSS da ga db gb vsp vsn ipmp params: fin=4e9
.param fo={fin/2}
.param lck={abs(fo - fc) < half_width ? 1 : 0}
.param psi={psi0 + slope*(fo - fc)/1e6}
.param fr={lck > 0.5 ? fo : fc}
.param ph={lck > 0.5 ? 3.141592653589793*psi/360 : 0}
.param ipv={lck > 0.5 ? -gain*(fo - fz)/1e6 : 100}
bda da VSS v = 0.8 + swing*sin(2*pi*fr*time - ph)
bga ga VSS v = 0.8 - swing*sin(2*pi*fr*time - ph)
bdb db VSS v = 0.8 + swing*sin(2*pi*fr*time - ph - pi/2)
bgb gb VSS v = 0.8 - swing*sin(2*pi*fr*time - ph - pi/2)
bip ipmp VSS v = {ipv}
bsp vsp VSS v = {ipv/2000}
bsn vsn VSS v = {-ipv/2000}
vvt vt VSS 0.45
vqp vqp VSS 0.9
vqn vqn VSS 0.9
.ends unit
"""


def stand_in_deck(fc, half_width, null, slope=0.8, gain=10, swing=0.3, fcen=2.010e9, fstep=40e6):
    text = DECK.read_text()
    text = re.sub(r"(?ms)^\.subckt unit .*?^\.ends unit\n", lambda _: STAND_IN, text)
    lines = [line for line in text.splitlines()
             if not line.startswith((".lib", ".include", ".ic", ".save"))]
    text = "\n".join(lines) + "\n"
    text = re.sub(r"(?m)^let fcen = .*$", f"let fcen = {fcen}", text)
    text = re.sub(r"(?m)^let fstep = .*$", f"let fstep = {fstep}", text)
    params = (f".param fc={fc} half_width={half_width} fz={null} slope={slope} gain={gain}"
              f" swing={swing} psi0=300\n")
    return text.replace(".param vdd=1.8\n", ".param vdd=1.8\n" + params)


def run(tmp_path, deck):
    return run_deck(tmp_path, deck, timeout=600)


# a first pass across both edges closes them to under 5 MHz; one short of the upper edge finds it
# 25 MHz out and closes it to 12.5
@pytest.mark.parametrize("null, sign, fcen, fstep, step", [(2050e6, 1, 2040e6, 80e6, 5),
                                                          (2028e6, -1, 2040e6, 80e6, 5),
                                                          (2050e6, 1, 2010e6, 40e6, 12.5)])
def test_null_against_the_centre(tmp_path, null, sign, fcen, fstep, step):
    result, figures = run(tmp_path, stand_in_deck(2040e6, 85e6, null, fcen=fcen, fstep=fstep))
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["lock_low_mhz"] == pytest.approx(1955, abs=step/2)
    assert figures["lock_high_mhz"] == pytest.approx(2125, abs=step/2)
    assert figures["edge_step_mhz"] <= step
    assert figures["null_mhz"] == pytest.approx(null/1e6, abs=0.01)
    assert figures["pump_slope_sign"] == -1

    # 0.8 deg of input a MHz of output from the measured centre
    offset = 0.8*(figures["null_mhz"] - figures["lock_centre_mhz"])
    assert figures["null_offset_deg"] == pytest.approx(offset, abs=0.05)
    assert sign*figures["null_offset_deg"] > 0
    assert abs(figures["null_offset_deg"]) == pytest.approx(abs(0.8*(null - 2040e6)/1e6), abs=0.4*step)
    ps = figures["null_offset_deg"]/360/(2*figures["lock_centre_mhz"]*1e6)*1e12
    assert figures["null_offset_ps"] == pytest.approx(ps, rel=1e-3)


def test_edges_out_of_reach_fail(tmp_path):
    result, figures = run(tmp_path, stand_in_deck(2040e6, 400e6, 2050e6))
    assert result.returncode != 0
    assert "error: an edge of the lock range was not bracketed" in result.stdout
    assert "null_offset_ps" not in figures


def test_pump_without_a_zero_fails(tmp_path):
    result, figures = run(tmp_path, stand_in_deck(2040e6, 85e6, 2300e6))
    assert result.returncode != 0
    assert "error: the pump's current does not cross zero inside the lock range" in result.stdout
    assert "null_offset_ps" not in figures


def test_cores_that_never_cross_fail(tmp_path):
    result, figures = run(tmp_path, stand_in_deck(2040e6, 85e6, 2050e6, swing=0))
    assert result.returncode != 0
    assert "error: a measure failed" in result.stdout
    assert "null_offset_ps" not in figures
