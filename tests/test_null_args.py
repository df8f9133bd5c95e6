import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import null_args  # noqa: E402
from corner import BenchError  # noqa: E402

LOG = """f_code5_ghz = 2.00000
f_code6_ghz = 1.97000
kv_mhz_per_v = -68.00
vtune_preset_v = 0.9000
bank_code = 5
"""


DECK = """.param vtf=0.5 k0=0 k1=1 k2=1 k3=0 tmean=0.82 code=64
let fcen = 2.005e9
let fstep = 40e6
"""


def test_code_bits_and_centre():
    code, centre = null_args.null_args(LOG, "tt", 0.25)
    assert code == 5
    # 2 GHz moved from 0.9 V to 0.45 V at -68 MHz/V
    assert centre == pytest.approx(2.0306e9, abs=1e5)
    deck = null_args.set_deck(DECK, code, centre)
    assert ".param vtf=0.5 k0=1 k1=0 k2=1 k3=0 tmean" in deck
    assert "let fcen = 2.0306e+09\nlet fstep = 40e6" in deck


def test_upper_end_moves_down_and_uses_corner_supply():
    _, low = null_args.null_args(LOG, "ss", 0.25)
    _, high = null_args.null_args(LOG, "ss", 0.75)
    assert high < 2.0e9 < low
    # 1.71 V at ss: (0.75 - 0.25) * 1.71 V * 68 MHz/V
    assert low - high == pytest.approx(58.14e6, rel=1e-3)


def test_code_eight_sets_only_k3():
    code, centre = null_args.null_args(LOG.replace("bank_code = 5", "bank_code = 8")
                                       .replace("f_code6", "f_code8"), "tt", 0.5)
    assert code == 8
    assert "k0=0 k1=0 k2=0 k3=1" in null_args.set_deck(DECK, code, centre)


@pytest.mark.parametrize("deck", [DECK.replace("k1=1 k2=1", "k1=0 k2=1"), DECK.replace("let fcen", "let fc"),
                                  DECK + "let fcen = 1e9\n"])
def test_deck_without_one_code_or_centre_fails(deck):
    with pytest.raises(BenchError):
        null_args.set_deck(deck, 5, 2e9)


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("bank_code = 5", "bank_code = x"),
    LOG.replace("bank_code = 5", "bank_code = 16"),
    LOG.replace("f_code5_ghz", "f_code4_ghz"),
    LOG + "bank_code = 6\n",
    LOG.replace("kv_mhz_per_v = -68.00\n", ""),
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(BenchError):
        null_args.null_args(text, "tt", 0.25)


def test_bad_corner_and_share_fail():
    with pytest.raises(BenchError):
        null_args.null_args(LOG, "nokit", 0.25)
    with pytest.raises(BenchError):
        null_args.null_args(LOG, "tt", 1.5)


def test_main_fails_on_missing_file(tmp_path, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    log = tmp_path / "search.log"
    log.write_text(LOG)
    assert null_args.main([str(tmp_path / "none.log"), str(deck), "--corner", "tt", "--vtf", "0.25"]) == 1
    assert null_args.main([str(log), str(tmp_path / "none.sp"), "--corner", "tt", "--vtf", "0.25"]) == 1
    capsys.readouterr()
    assert null_args.main([str(log), str(deck), "--corner", "tt", "--vtf", "0.25"]) == 0
    assert "k0=1 k1=0 k2=1 k3=0" in capsys.readouterr().out
