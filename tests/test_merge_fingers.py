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


VARACTOR = "X{n} {gate} w VSS sky130_fd_pr__cap_var_lvt w=2 l={l}\n"


def varactors(count, gate="v", l=0.25, first=0):
    return "".join(VARACTOR.format(n=n, gate=gate, l=l) for n in range(first, first + count))


def test_varactor_fingers_become_total_width_with_finger_width_and_count():
    merged, before, after = merge(HEAD + varactors(5) + TAIL)
    (device,) = devices(merged)
    assert (before, after) == (5, 1)
    assert device[1:5] == ["v", "w", "VSS", "sky130_fd_pr__cap_var_lvt"]
    assert device[5:] == ["w=10", "l=0.25", "wc=2", "vm=5"]


def test_varactor_rows_take_the_schematic_form_with_no_added_capacitors():
    merged, _, _ = merge(HEAD + varactors(5) + varactors(1, gate="d", first=5) + TAIL)
    # the schematic's rows carry the model's fixed capacitance once a row; so does the joined extraction
    capacitors = [line.split() for line in merged.splitlines() if line.strip().upper().startswith("C")]
    assert capacitors == [["Cw0", "d", "VSS", "1.5e-15"]]
    assert len(devices(merged)) == 2


def test_varactor_rows_on_other_gates_or_lengths_stay_apart():
    text = HEAD + varactors(3) + varactors(7, gate="d", first=3) + varactors(2, l=0.5, first=10) + TAIL
    merged, before, after = merge(text)
    rows = {(device[1], device[6]): device[5:] for device in devices(merged)}
    assert (before, after) == (12, 3)
    assert rows[("v", "l=0.25")] == ["w=6", "l=0.25", "wc=2", "vm=3"]
    assert rows[("d", "l=0.25")] == ["w=14", "l=0.25", "wc=2", "vm=7"]
    assert rows[("v", "l=0.5")] == ["w=4", "l=0.5", "wc=2", "vm=2"]


def test_other_devices_pass_through():
    mim = "X7 d VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20\n"
    merged, _, after = merge(HEAD + mim + TAIL)
    assert mim.strip() in merged and after == 1


@pytest.mark.parametrize("line", [
    f"X1 d g s VSS {NFET} w=2 l=0.15\n",
    f"X1 d g s VSS {NFET} ad=x pd=1 as=1 ps=1 w=2 l=0.15\n",
    "X1 d g s VSS somemodel w=2\n",
    "X1 v w VSS sky130_fd_pr__cap_var_lvt w=2\n",
    "X1 v w VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=4\n",
    "X1 v w sky130_fd_pr__cap_var_lvt w=2 l=0.25\n",
])
def test_garbled_devices_fail(line):
    with pytest.raises(NetlistError):
        merge(HEAD + line + TAIL)


def test_a_netlist_without_a_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge(finger("X1", "d", "s", 0.3, 0.5))


def test_a_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
