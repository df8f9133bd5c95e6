import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BOOK_PATH = CASES / "search_cases.json"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import loop as emulation  # noqa: E402
import run  # noqa: E402
from harness import CAL_FAIL_BIT, CAUSE_NO_INPUT, CAUSE_RANGE, S_FAIL, S_INJECT  # noqa: E402

COUNTS_PER_GHZ = 160
BOOK = json.loads(BOOK_PATH.read_text())
NAMES = [case["name"] for case in BOOK["cases"]]

# cases on which the two searches choose differently, kept in as strict expected failures
DISAGREE = {
    "middle_tie": "aim 310 lies 2 counts from code 8 (312) and code 9 (308): the logic keeps code 9, the slower, "
                  "because it takes the faster code only when fast_over < slow_under; the emulation keeps code 8, "
                  "the lower code on pick_code's second key",
    "pull_7_tie": "aim 344 lies 3 counts from code 1 (347) and code 2 (341): the logic keeps code 2, the "
                  "emulation code 1, by the same two tie rules",
    "one_beyond_0": "aim 354 lies 1 count above code 0 (353): the logic keeps code 0, since it fails only when "
                    "slow_under > 1; the emulation raises, since the aim is outside the bank's reach",
    "one_beyond_15": "aim 285 lies 1 count below code 15 (286): the logic keeps code 15, since it fails only when "
                     "fast_over > 1; the emulation raises, since the aim is outside the bank's reach",
}


def emulation_choice(table, target, pull):
    """the code bank_search keeps on a table of counts, or 'fail' where it raises"""
    def frequency(code):
        return table[code] * 1e9 / COUNTS_PER_GHZ

    offset = emulation.PULL_OFFSET_HZ if pull is None else pull * 1e9 / COUNTS_PER_GHZ
    try:
        return emulation.bank_search(frequency, target * 1e9 / COUNTS_PER_GHZ - offset, first=8)
    except emulation.BenchError:
        return "fail"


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


def marked(names):
    return [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=DISAGREE[name])) if name in DISAGREE
            else name for name in names]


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


@pytest.mark.parametrize("name", marked(NAMES))
def test_same_choice(records, name):
    case = case_named(name)
    table = BOOK["tables"][case["table"]]
    assert logic_choice(records[name]) == emulation_choice(table, case["target"], case["pull"])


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
    assert emulation_choice(table, 318, None) == 6
    assert emulation_choice(table, 318, 2) == 7
    assert emulation_choice(table, 318, -8) == 5
    assert emulation_choice(table, 280, None) == "fail"
