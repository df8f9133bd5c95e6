import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "corner.sh"
CASE = ROOT / "tests" / "cases" / "corner_deck.sp"


def corner(*args):
    return subprocess.run(["sh", str(SCRIPT), *args], capture_output=True, text=True)


def lines(text):
    return [line.strip() for line in text.splitlines()]


@pytest.mark.parametrize("name, vdd, temp", [("ss", "1.71", "125"), ("ff", "1.89", "-40")])
def test_corner_sets_models_supply_and_temperature(name, vdd, temp):
    result = corner(name, str(CASE))
    assert result.returncode == 0
    deck = lines(result.stdout)
    assert f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {name}" in deck
    assert f".param vdd={vdd}" in deck
    assert f".temp {temp}" in deck
    assert ".param vdd=1.8" not in deck
    assert ".temp 27" not in deck


def test_typical_is_the_deck_unchanged():
    result = corner("tt", str(CASE))
    assert result.returncode == 0
    assert result.stdout == CASE.read_text()


def test_extra_expressions_follow_the_corner():
    result = corner("ss", str(CASE), "-e", "s/vtf=0.5 /vtf=0.25 /", "-e", "s/^let fcen = .*/let fcen = 2.075e9/")
    deck = lines(result.stdout)
    assert ".param vtf=0.25 k0=0" in deck
    assert "let fcen = 2.075e9" in deck
    assert ".temp 125" in deck


def test_unknown_corner_fails():
    result = corner("nokit", str(CASE))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_deck_fails():
    result = corner("ss", str(ROOT / "tests" / "cases" / "no_such_deck.sp"))
    assert result.returncode != 0
    assert result.stdout == ""
