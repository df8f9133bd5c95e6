import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

NETLIST = """.subckt ilfd d_a g_a d_b g_b VSS
C0 d_a VSS 100f
C1 g_a VSS 0.2p
C2 d_a g_a 50f
C3 d_b VSS 3e-13
C4 g_b VSS 1.5e-13
C5 VDD VSS 1p
.ends ilfd
"""


def test_each_node_sums_every_capacitor_that_touches_it():
    total, counted = wiring.node_capacitance(NETLIST)
    assert total["d_a"] == pytest.approx(150e-15)
    assert total["g_a"] == pytest.approx(250e-15)
    assert total["d_b"] == pytest.approx(300e-15)
    assert total["g_b"] == pytest.approx(150e-15)
    # the coupling capacitor counts on both of its nodes
    assert counted == 6


def test_a_node_without_capacitance_fails():
    with pytest.raises(wiring.WiringError):
        wiring.node_capacitance(NETLIST.replace("C3 d_b VSS 3e-13\n", ""))


def test_a_garbled_capacitor_fails():
    with pytest.raises(wiring.WiringError):
        wiring.node_capacitance(NETLIST.replace("100f", "lots"))
    with pytest.raises(wiring.WiringError):
        wiring.node_capacitance("C0 d_a VSS 1f\n")


LOG = "f_code0_a_ghz = {a0}\nf_code0_b_ghz = {b0}\nf_code15_a_ghz = {a15}\nf_code15_b_ghz = 1.70\n"


def test_shifts_read_extracted_against_schematic_in_that_order():
    schematic = wiring.code_frequencies(LOG.format(a0=2.20, b0=2.20, a15=1.80), "schematic")
    extracted = wiring.code_frequencies(LOG.format(a0=2.09, b0=2.09, a15=1.71), "extracted")
    rows = wiring.code_shifts(schematic, extracted)
    assert [row[0] for row in rows] == [0, 15]
    assert rows[0][3] == pytest.approx(-110.0)
    assert rows[0][4] == pytest.approx(-5.0)
    assert rows[1][3] == pytest.approx(-90.0)
    swapped = wiring.code_shifts(extracted, schematic)
    assert swapped[0][3] == pytest.approx(110.0)


def test_a_log_without_figures_or_with_a_garbled_one_fails():
    with pytest.raises(wiring.WiringError):
        wiring.code_frequencies("f_high_ghz = 2.1\n", "empty")
    with pytest.raises(wiring.WiringError):
        wiring.code_frequencies(LOG.format(a0="nan?", b0=2.2, a15=1.8), "garbled")
    with pytest.raises(wiring.WiringError):
        wiring.code_frequencies("f_code3_a_ghz = 2.0\n", "one core")


def test_the_command_fails_on_a_missing_file(tmp_path):
    assert wiring.main(["nodes", str(tmp_path / "none.spice")]) == 1
    assert wiring.main(["codes", str(tmp_path / "a.log"), str(tmp_path / "b.log")]) == 1
