import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import settled_case  # noqa: E402
from model import params as model_params  # noqa: E402

CASES = ROOT / "tests" / "cases"


def bands_log(ghz, skip=None, extra=""):
    lines = ["first line of a run", "f_a_c0_ghz = 2.10000"]
    lines += [f"f_b_c{code}_ghz = {f:.5f}" for code, f in enumerate(ghz) if code != skip]
    return "\n".join(lines) + "\n" + extra


FALLING = [2.0735 - 0.035 * code for code in range(16)]


def test_bank_read_in_hz_by_code():
    bank = settled_case.settled_bank(bands_log(FALLING))
    assert bank[0] == pytest.approx(2.0735e9)
    assert bank[15] == pytest.approx(1.5485e9)
    assert bank == sorted(bank, reverse=True)


def test_lines_in_any_order():
    lines = bands_log(FALLING).splitlines()
    text = "\n".join([lines[0]] + lines[:0:-1])
    assert settled_case.settled_bank(text)[3] == pytest.approx((2.0735 - 0.105) * 1e9)


@pytest.mark.parametrize("text", [bands_log(FALLING, skip=7), bands_log(FALLING, extra="f_b_c3_ghz = 1.9\n"),
                                  bands_log(FALLING, extra="f_b_c16_ghz = 1.9\n"),
                                  bands_log(FALLING, extra="f_b_c2_ghz = nan?\n").replace("f_b_c2_ghz = 2.00350\n", ""),
                                  bands_log(FALLING, extra="f_b_c2_ghz 2.0\n"),
                                  bands_log([f * 1e9 for f in FALLING]), ""])
def test_missing_or_garbled_fails(text):
    with pytest.raises(settled_case.CaseError):
        settled_case.settled_bank(text)


def test_case_keeps_every_other_parameter():
    params = model_params.load(CASES / "model_tt.json")
    case = settled_case.settled_case(params, bands_log(FALLING), "make bands at test")
    assert case["bank_hz"][1] == pytest.approx(2.0385e9)
    assert case["lock_range_hz"] == params["lock_range_hz"] and case["corner"] == "tt"
    assert "make bands at test" in case["generated_by"]


def test_rising_bank_is_refused():
    params = model_params.load(CASES / "model_tt.json")
    rising = list(FALLING)
    rising[4], rising[5] = rising[5], rising[4]
    with pytest.raises(model_params.ParamError):
        settled_case.settled_case(params, bands_log(rising), "make bands at test")


def test_command_line(tmp_path, capsys):
    log = tmp_path / "bands.log"
    log.write_text(bands_log(FALLING))
    assert settled_case.main([str(CASES / "model_tt.json"), str(log), "--run", "r"]) == 0
    assert json.loads(capsys.readouterr().out)["bank_hz"][0] == pytest.approx(2.0735e9)
    assert settled_case.main([str(tmp_path / "absent.json"), str(log), "--run", "r"]) == 2
