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


@pytest.mark.parametrize("name, rescap, vdd, temp", [("ss", "high", "1.71", "125"), ("ff", "low", "1.89", "-40")])
def test_corner_sets_models_supply_and_temperature(name, rescap, vdd, temp):
    result = corner(name, str(CASE))
    assert result.returncode == 0
    deck = lines(result.stdout)
    kit = "$PDK_ROOT/sky130A/libs.tech/combined"
    assert f".include {kit}/continuous/parameters_fet_{name}.spice" in deck
    assert f".include {kit}/continuous/parameters_res_{rescap}.spice" in deck
    assert f".include {kit}/rescap/res_{rescap}__cap_{rescap}.spice" in deck
    assert not any(line.startswith(".lib") for line in deck)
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


def test_deck_without_the_kit_line_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("no kit\n.temp 27\n.end\n")
    result = corner("ss", str(deck))
    assert result.returncode != 0
    assert result.stdout == ""
