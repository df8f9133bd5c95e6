import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_fingers import NetlistError, main, merge  # noqa: E402

HEAD = ".subckt blk d g s v w VSS\n"
TAIL = "Cw0 d VSS 1.5e-15\n.ends blk\n"
NFET = "sky130_fd_pr__nfet_01v8"


def finger(name, drain, source, ad, as_, pd=1.0, ps=1.0):
    return f"{name} {drain} g {source} VSS {NFET} ad={ad} pd={pd} as={as_} ps={ps} w=2 l=0.15\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_with_swapped_drain_and_source_join_with_their_own_junctions():
    text = HEAD + finger("X1", "d", "s", 0.3, 0.5) + finger("X2", "s", "d", 0.2, 0.7) + finger("X3", "d", "s", 0.3, 0.5) + TAIL
    merged, before, after = merge(text)
    (device,) = devices(merged)
    assert (before, after) == (3, 1)
    values = dict(word.split("=") for word in device[6:])
    assert device[1:5] == ["d", "g", "s", "VSS"]
    assert float(values["w"]) == pytest.approx(6) and values["nf"] == "3"
    # drain: 0.3 + 0.7 + 0.3; source: 0.5 + 0.2 + 0.5
    assert float(values["ad"]) == pytest.approx(1.3) and float(values["as"]) == pytest.approx(1.2)
    assert "Cw0 d VSS 1.5e-15" in merged


def test_fingers_on_other_nets_or_lengths_stay_apart():
    other = finger("X2", "d", "v", 0.3, 0.5)
    longer = finger("X3", "d", "s", 0.3, 0.5).replace("l=0.15", "l=0.5")
    merged, before, after = merge(HEAD + finger("X1", "d", "s", 0.3, 0.5) + other + longer + TAIL)
    assert (before, after) == (3, 3)


def test_varactor_fingers_become_m():
    line = "X{n} v w VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25\n"
    merged, before, after = merge(HEAD + "".join(line.format(n=n) for n in range(5)) + TAIL)
    (device,) = devices(merged)
    assert device[-1] == "m=5" and (before, after) == (5, 1)


def test_other_devices_pass_through():
    mim = "X7 d VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20\n"
    merged, _, after = merge(HEAD + mim + TAIL)
    assert mim.strip() in merged and after == 1


@pytest.mark.parametrize("line", [
    f"X1 d g s VSS {NFET} w=2 l=0.15\n",
    f"X1 d g s VSS {NFET} ad=x pd=1 as=1 ps=1 w=2 l=0.15\n",
    "X1 d g s VSS somemodel w=2\n",
])
def test_garbled_devices_fail(line):
    with pytest.raises(NetlistError):
        merge(HEAD + line + TAIL)


def test_a_netlist_without_a_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge(finger("X1", "d", "s", 0.3, 0.5))


def test_a_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
