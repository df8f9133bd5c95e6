import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lockrange  # noqa: E402


# figures from a log

def test_figures_read():
    log = "f_free_ghz = 2.02094\nrxhi = 1\nlockrange_mhz = 48.8889\nnoise line\n"
    assert lockrange.figures_of(log) == {"f_free_ghz": 2.02094, "rxhi": 1.0, "lockrange_mhz": 48.8889}


def test_garbled_figure_fails():
    with pytest.raises(lockrange.BenchError):
        lockrange.figures_of("lockrange_mhz = 4x.1\n")


def test_error_lines_fail_but_varactor_overflow_does_not():
    log = "Error: 1193.32 out of range for cosh\nError: &supply: no such variable.\nerror: no probe locked\n"
    assert lockrange.log_errors(log) == ["Error: &supply: no such variable.", "error: no probe locked"]
    assert lockrange.log_errors("Error: 1193.32 out of range for cosh\n") == []


# least range and spread

def rows(first, second):
    return {("ss", 125, 0.2): {"lockrange_mhz": first}, ("ff", -40, 0.6): {"lockrange_mhz": second}}


@pytest.mark.parametrize("first, second, least", [(31.1, 53.3, ("ss", 125, 0.2)),
                                                  (53.3, 31.1, ("ff", -40, 0.6))])
def test_least_and_spread_either_order(first, second, least):
    point, ratio = lockrange.least_and_spread(rows(first, second))
    assert point == least
    assert ratio == pytest.approx(53.3 / 31.1)


def test_no_lock_is_an_infinite_spread():
    assert lockrange.least_and_spread(rows(0.0, 40.0))[1] == float("inf")


def test_no_rows_fails():
    with pytest.raises(lockrange.BenchError):
        lockrange.least_and_spread({})


# the deck at a point

def test_point_deck_takes_the_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "sky130A/libs.tech/combined/continuous").mkdir(parents=True)
    deck = lockrange.point_deck(lockrange.DECK.read_text(), "ss", 125, 0.6, tmp_path / "run")
    assert "parameters_fet_ss.spice" in deck and "res_high__cap_high.spice" in deck
    assert "parameters_res_high.spice" in deck and "sky130.lib.spice" not in deck
    assert deck.count(".temp ") == 1 and ".temp 125\n" in deck
    assert deck.count(".param vdd=") == 1 and ".param vdd=1.71\n" in deck
    assert ".param ain=0.6\n" in deck and ".param lrspan=5.2e+07\n" in deck
    assert ".param lrcentre=1e+07\n" in deck and ".param lrstep=2e+06\n" in deck


def test_point_deck_missing_line_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "sky130A/libs.tech/combined/continuous").mkdir(parents=True)
    text = lockrange.DECK.read_text().replace(".temp 27\n", "")
    with pytest.raises(lockrange.BenchError):
        lockrange.point_deck(text, "tt", 27, 0.2, tmp_path / "run")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(lockrange.BenchError):
        lockrange.point_deck(lockrange.DECK.read_text(), "tt", 27, 0.2, tmp_path / "run")


def test_points_parsed_and_checked():
    assert lockrange.parse_points("tt:27:0.2,ff:-40:0.6") == [("tt", 27, 0.2), ("ff", -40, 0.6)]
    for bad in ("tt:27", "sf:27:0.2", "tt:27:0.4", "tt:warm:0.2"):
        with pytest.raises(lockrange.BenchError):
            lockrange.parse_points(bad)


# edge brackets

@pytest.mark.parametrize("step", [0.5, 1.98, 2.0])
def test_fine_edges_pass(step):
    lockrange.check_edges("ss_125_0.2", {"edge_step_mhz": step, "probe_passes": 4})


@pytest.mark.parametrize("step", [2.2, 4.4, 13.3, 0.0, -1.5])
def test_coarse_or_empty_edges_fail(step):
    with pytest.raises(lockrange.BenchError):
        lockrange.check_edges("ss_125_0.2", {"edge_step_mhz": step, "probe_passes": 7})


def test_deck_bracket_loop_is_bounded_by_count():
    text = lockrange.DECK.read_text()
    assert "foreach pass 1 2 3 4 5 6 7\n" in text
    assert "let tried = vector(28)*0" in text
    assert "foreach j 0 4 8 12 16 20 24\n" in text
