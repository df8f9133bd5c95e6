import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BOOK_PATH = CASES / "search_cases.json"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import tuning as emulation  # noqa: E402
import run  # noqa: E402
from harness import CAL_FAIL_BIT, CAUSE_NO_INPUT, CAUSE_RANGE, S_FAIL, S_INJECT  # noqa: E402

COUNTS_PER_GHZ = 160
BOOK = json.loads(BOOK_PATH.read_text())
NAMES = [case["name"] for case in BOOK["cases"]]

def emulation_search(table, target, pull):
    """the code bank_search keeps on a table of counts, or 'fail' where it raises, and the codes it
    counts in order"""
    seen = []

    def count(code):
        seen.append(code)
        return table[code]

    try:
        return emulation.bank_search(count, target - (emulation.PULL_COUNTS if pull is None else pull)), seen
    except emulation.BenchError:
        return "fail", seen


def emulation_choice(table, target, pull):
    return emulation_search(table, target, pull)[0]


def logic_choice(record):
    """the code the logic keeps, or 'fail' for its range failure, from one case's register reads"""
    for key in ("state", "status", "codes", "pull"):
        if type(record.get(key)) is not int:
            raise ValueError(f"{record.get('name')}: {key} is not a register read")
    state, status = record["state"], record["status"]
    if status & 0x1F != state:
        raise ValueError(f"{record['name']}: STATUS holds state {status & 0x1F}, the pins state {state}")
    if state == S_INJECT and not status & CAL_FAIL_BIT:
        return record["codes"] & 0xF
    if state == S_FAIL and status & CAL_FAIL_BIT and status & CAUSE_RANGE and not status & CAUSE_NO_INPUT:
        return "fail"
    raise ValueError(f"{record['name']}: state {state}, STATUS 0x{status:x} is neither a choice nor a range failure")


def read_records(path, names):
    """each case's record from the cocotb module's output, by name"""
    records = json.loads(Path(path).read_text())
    if not isinstance(records, list):
        raise ValueError(f"{path} holds no list of cases")
    by_name = {}
    for record in records:
        if not isinstance(record, dict) or record.get("name") in by_name:
            raise ValueError(f"{path}: a record is garbled or repeated")
        by_name[record["name"]] = record
    if sorted(by_name) != sorted(names):
        raise ValueError(f"{path}: cases {sorted(set(names) ^ set(by_name))} missing or unknown")
    return by_name


def signed32(value):
    return value - (1 << 32) if value & (1 << 31) else value


def acceptable(case):
    return case["expect"] if isinstance(case["expect"], list) else [case["expect"]]


# the logic's run, once for the module

@pytest.fixture(scope="module")
def records(tmp_path_factory):
    build = tmp_path_factory.mktemp("search")
    out = build / "choices.json"
    results = run.run_cocotb(build, "malquad_logic", "test_search",
                             extra_env={"MALQUAD_SEARCH_CASES": str(BOOK_PATH), "MALQUAD_SEARCH_OUT": str(out)},
                             log_file=build / "test_search.log")
    assert run.read_results(results) == [("search_choices", True)]
    assert run.declared_cases("test_search") == 1
    return read_records(out, NAMES)


def case_named(name):
    return next(case for case in BOOK["cases"] if case["name"] == name)


@pytest.mark.parametrize("name", NAMES)
def test_same_choice(records, name):
    case = case_named(name)
    table = BOOK["tables"][case["table"]]
    choice, seen = emulation_search(table, case["target"], case["pull"])
    assert logic_choice(records[name]) == choice
    assert records[name]["visited"] == seen


@pytest.mark.parametrize("name", NAMES)
def test_logic_known_answer(records, name):
    case = case_named(name)
    record = records[name]
    assert record["visited"] == case["counted"]
    assert record["counts"] == [BOOK["tables"][case["table"]][code] for code in case["counted"]]
    assert signed32(record["pull"]) == (emulation.PULL_COUNTS if case["pull"] is None else case["pull"])
    assert logic_choice(record) in acceptable(case)


@pytest.mark.parametrize("name", NAMES)
def test_emulation_known_answer(name):
    case = case_named(name)
    assert emulation_choice(BOOK["tables"][case["table"]], case["target"], case["pull"]) in acceptable(case)


# reading the logic's records

def record(**fields):
    base = {"name": "a", "state": S_INJECT, "status": S_INJECT, "codes": 0x40 << 4 | 7, "pull": 0xFFFFFFFE}
    base.update(fields)
    return base


def test_record_choice():
    assert logic_choice(record()) == 7
    assert logic_choice(record(codes=0x40 << 4 | 12)) == 12


def test_record_range_failure():
    status = S_FAIL | CAL_FAIL_BIT | CAUSE_RANGE
    assert logic_choice(record(state=S_FAIL, status=status)) == "fail"


@pytest.mark.parametrize("fields", [
    {"state": S_FAIL, "status": S_FAIL | CAL_FAIL_BIT | CAUSE_NO_INPUT},
    {"state": S_FAIL, "status": S_FAIL},
    {"status": S_INJECT | CAL_FAIL_BIT | CAUSE_RANGE},
    {"state": 3, "status": 3},
    {"status": S_FAIL},
    {"codes": "7"},
    {"state": None},
])
def test_record_garbled_fails(fields):
    with pytest.raises(ValueError):
        logic_choice(record(**fields))


def test_record_missing_field_fails():
    broken = record()
    del broken["codes"]
    with pytest.raises(ValueError):
        logic_choice(broken)


def test_records_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_records(tmp_path / "choices.json", ["a"])


@pytest.mark.parametrize("text", ["", "[{\"name\": \"a\"", "{\"name\": \"a\"}", "[7]",
                                  "[{\"name\": \"a\"}, {\"name\": \"a\"}]", "[{\"name\": \"b\"}]", "[]"])
def test_records_garbled_or_missing_case(tmp_path, text):
    path = tmp_path / "choices.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_records(path, ["a"])


def test_emulation_reads_counts():
    table = BOOK["tables"]["tt_bank"]
    assert emulation_choice(table, 318, -2) == 6
    assert emulation_choice(table, 318, 2) == 7
    assert emulation_choice(table, 322, None) == emulation_choice(table, 322, emulation.PULL_COUNTS) == 6
    assert emulation_choice(table, 318, -8) == 5
    assert emulation_choice(table, 280, None) == "fail"
