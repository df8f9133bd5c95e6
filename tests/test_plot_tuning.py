import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plot_tuning  # noqa: E402


def tuning_log(skip=None, extra=""):
    lines = ["Note: Simulation executed from .control section"]
    for code in range(16):
        for point in range(13):
            if (code, point) == skip:
                continue
            vtune = 0.15 * point
            # a falling curve, lower for higher codes
            lines.append(f"tune {code} {vtune:.4g} {2200 - 30 * code - 50 * vtune:.6g}")
    return "\n".join(lines) + "\n" + extra


def test_parse_known_curves():
    curves = plot_tuning.parse_log(tuning_log())
    assert sorted(curves) == list(range(16))
    assert curves[0][0] == (0.0, 2200.0)
    assert curves[15][-1] == pytest.approx((1.8, 2200 - 450 - 90))


def test_points_sorted_by_vtune():
    text = tuning_log(skip=(3, 0)) + "tune 3 0 2110\n"
    vtune = [point[0] for point in plot_tuning.parse_log(text)[3]]
    assert vtune == sorted(vtune) and vtune[0] == 0.0


def test_missing_point_fails():
    with pytest.raises(plot_tuning.LogError, match="codes without"):
        plot_tuning.parse_log(tuning_log(skip=(7, 4)))


def test_empty_log_fails():
    with pytest.raises(plot_tuning.LogError):
        plot_tuning.parse_log("")


def test_garbled_line_fails():
    with pytest.raises(plot_tuning.LogError, match="line"):
        plot_tuning.parse_log(tuning_log(extra="tune 3 0.9 nan-ish\n"))


def test_deck_error_fails():
    with pytest.raises(plot_tuning.LogError, match="no frequency"):
        plot_tuning.parse_log(tuning_log(extra="error: no frequency for code 4 at vtune 2\n"))


def test_code_out_of_range_fails():
    with pytest.raises(plot_tuning.LogError, match="out of range"):
        plot_tuning.parse_log(tuning_log(extra="tune 16 0.9 1900\n"))


def test_plot_writes_a_small_png(tmp_path):
    out = tmp_path / "tuning.png"
    plot_tuning.plot(plot_tuning.parse_log(tuning_log()), out)
    assert out.read_bytes()[:4] == b"\x89PNG" and out.stat().st_size < 100_000
