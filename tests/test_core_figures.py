import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "core.sp"
START = "* figures from the frequencies read"


def figures_block():
    text = DECK.read_text()
    assert text.count(START) == 1
    return text[text.index(START):]


def case(swap=False):
    # core a: 28 MHz steps from 2.2 GHz, 20 MHz to either tap. core b: 5 MHz lower, with code 9's
    # upper span cut to 10 MHz, so its band overlaps code 8's by 2 MHz of a 28 MHz step
    codes = np.arange(16)
    pre_a = 2.2e9 - 28e6 * codes
    pre_b = pre_a - 5e6
    lo_a, hi_a = pre_a + 20e6, pre_a - 20e6
    lo_b, hi_b = pre_b + 20e6, pre_b - 20e6
    lo_b[9] = pre_b[9] + 10e6

    # kv -60 MHz/V on a and -80 on b; drift -3 MHz on a and +4 on b
    up_a, dn_a = pre_a - 3e6, pre_a + 3e6
    up_b, dn_b = pre_b - 4e6, pre_b + 4e6
    cold_a, hot_a = pre_a + 2e6, pre_a - 1e6
    cold_b, hot_b = pre_b, pre_b + 4e6
    cores = [(pre_a, lo_a, hi_a, up_a, dn_a, cold_a, hot_a), (pre_b, lo_b, hi_b, up_b, dn_b, cold_b, hot_b)]
    if swap:
        cores.reverse()
    names = ["fpre", "flo", "fhi", "fkvup", "fkvdn", "fcold", "fhot"]
    vectors = {name: np.concatenate([cores[0][i], cores[1][i]]) for i, name in enumerate(names)}
    vectors["kvdone"] = np.isin(codes, [8, 9]).astype(float)
    vectors["driftdone"] = np.isin(codes, [7, 8, 9, 10]).astype(float)
    vectors["chosen"] = np.isin(codes, [7, 8, 9]).astype(float)
    return vectors


def run(tmp_path, vectors, middle=8):
    lines = ["core figures test", "r1 1 0 1", "v1 1 0 1", ".control", "op", "setplot const"]
    for name, values in vectors.items():
        lines.append(f"compose {name} values " + " ".join(f"{v:.9g}" for v in values))
    lines += [f"let middle = {middle}", "let vpre = 0.9", "let dv = 0.05"]
    deck = tmp_path / "figures.sp"
    deck.write_text("\n".join(lines) + "\n" + figures_block())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = dict(re.findall(r"^([a-z_0-9]+) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in found.items()}, result.stdout


@pytest.mark.parametrize("swap", [False, True])
def test_worse_core_sets_each_figure(tmp_path, swap):
    code, figures, log = run(tmp_path, case(swap))
    assert code == 0, log
    assert figures["f_high_ghz"] == pytest.approx(2.215, abs=1e-5)
    assert figures["f_low_ghz"] == pytest.approx(1.760, abs=1e-5)
    assert figures["overlap_pct"] == pytest.approx(100 * 2 / 28, abs=1e-3)
    assert figures["span_up_mhz"] == pytest.approx(10, abs=1e-3)
    assert figures["span_dn_mhz"] == pytest.approx(20, abs=1e-3)
    assert figures["step_mhz"] == pytest.approx(28, abs=1e-3)
    assert figures["drift_mhz"] == pytest.approx(4, abs=1e-3)
    assert figures["drift_c8_mhz"] == pytest.approx(4, abs=1e-3)
    assert figures["need_mhz"] == pytest.approx(18, abs=1e-3)
    assert figures["margin_up_mhz"] == pytest.approx(-8, abs=1e-3)
    assert figures["margin_dn_mhz"] == pytest.approx(2, abs=1e-3)
    assert figures["kv_mhz_per_v"] == pytest.approx(-60, abs=1e-3)
    assert figures["middle_code"] == 8
    assert figures["chosen_lowest_code"] == 7 and figures["chosen_highest_code"] == 9
    assert figures["span_up_c9_mhz"] == pytest.approx(10, abs=1e-3)
    assert figures["f_c5_mhz"] == pytest.approx(2200 - 140 - 2.5, abs=1e-2)


@pytest.mark.parametrize("swap", [False, True])
def test_each_core_printed_on_its_own(tmp_path, swap):
    code, figures, log = run(tmp_path, case(swap))
    assert code == 0, log
    first, second = ("b", "a") if swap else ("a", "b")
    assert figures[f"f_code5_{first}_ghz"] == pytest.approx(2.060, abs=1e-5)
    assert figures[f"f_code5_{second}_ghz"] == pytest.approx(2.055, abs=1e-5)
    assert figures[f"f_high_{first}_ghz"] == pytest.approx(2.220, abs=1e-5)
    assert figures[f"f_low_{second}_ghz"] == pytest.approx(1.755, abs=1e-5)
    assert figures[f"overlap_{first}_pct"] == pytest.approx(100 * 12 / 28, abs=1e-3)
    assert figures["ab_gap_mhz"] == pytest.approx(-5 if swap else 5, abs=1e-3)


def test_a_code_never_read_fails(tmp_path):
    vectors = case()
    vectors["flo"][16 + 3] = 0
    code, figures, log = run(tmp_path, vectors)
    assert code != 0 and "error:" in log
    assert "f_low_ghz" not in figures


def test_kv_never_read_at_the_middle_fails(tmp_path):
    code, figures, log = run(tmp_path, case(), middle=5)
    assert code != 0 and "error:" in log
