import json
import sys
from pathlib import Path
from xml.etree.ElementTree import ParseError

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import logic  # noqa: E402
import run  # noqa: E402


# cocotb results

def test_results_mixed():
    assert run.read_results(CASES / "logic_results_mixed.xml") == [
        ("cold_lock_tt", False), ("relock_after_gap", True), ("fail_window", False), ("bad_register_writes", False)]


def test_results_last_case_fails():
    assert run.read_results(CASES / "logic_results_pass_last_fails.xml") == [
        ("known_answer_counts", True), ("stopped_divider_times_out", False)]


def test_results_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        run.read_results(tmp_path / "results.xml")


def test_results_garbled():
    with pytest.raises(ParseError):
        run.read_results(CASES / "logic_results_garbled.xml")


def test_results_without_cases():
    with pytest.raises(ValueError):
        run.read_results(CASES / "logic_results_empty.xml")


# reset test output

def test_reset_unknowns_read():
    assert run.reset_unknowns("unknown output bits: 3 in reset, 1 after release\nreset_unknowns = 3\n") == 3


@pytest.mark.parametrize("output", ["", "reset_unknowns = \n", "reset_unknowns = x\n",
                                    "reset_unknowns = 0\nreset_unknowns = 2\n", "reset_unknowns = -1\n"])
def test_reset_unknowns_garbled(output):
    with pytest.raises(ValueError):
        run.reset_unknowns(output)


# the bench's figures

def fake_suites(monkeypatch, results, declared):
    monkeypatch.setattr(run, "run_cocotb", lambda build, toplevel, module, **kwargs: module)
    monkeypatch.setattr(run, "read_results", lambda module: results[module])
    monkeypatch.setattr(run, "declared_cases", lambda module: declared[module])
    monkeypatch.setattr(run, "run_reset", lambda build: "reset_unknowns = 2\n")


def test_failures_counted_over_suites(monkeypatch, capsys, tmp_path):
    results = {"test_count": [("a", True), ("b", False)], "test_sequence": [("c", False), ("d", True), ("e", False)]}
    fake_suites(monkeypatch, results, {"test_count": 2, "test_sequence": 3})
    logic.bench(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 3" in lines
    assert "reset_unknowns = 2" in lines


def test_all_passing(monkeypatch, capsys, tmp_path):
    results = {"test_count": [("a", True)], "test_sequence": [("c", True), ("d", True)]}
    fake_suites(monkeypatch, results, {"test_count": 1, "test_sequence": 2})
    logic.bench(tmp_path)
    assert "failures = 0" in capsys.readouterr().out.splitlines()


def test_missing_case_is_no_pass(monkeypatch, capsys, tmp_path):
    results = {"test_count": [("a", True)], "test_sequence": [("c", True)]}
    fake_suites(monkeypatch, results, {"test_count": 1, "test_sequence": 2})
    with pytest.raises(RuntimeError):
        logic.bench(tmp_path)
    assert "failures" not in capsys.readouterr().out


def run_main(monkeypatch, argv):
    monkeypatch.setattr(sys, "argv", ["logic.py", *argv])
    with pytest.raises(SystemExit) as stop:
        logic.main()
    return stop.value.code


def test_missing_tool_exits(monkeypatch, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    code = run_main(monkeypatch, [])
    assert code not in (0, None)
    assert "failures" not in capsys.readouterr().out


def test_crash_exits(monkeypatch, capsys, tmp_path):
    def crash(*args, **kwargs):
        raise OSError("simulator died")

    monkeypatch.setattr(run, "run_cocotb", crash)
    code = run_main(monkeypatch, ["--keep", str(tmp_path)])
    assert code not in (0, None)
    assert "failures" not in capsys.readouterr().out


def test_declared_cases_counts_decorators():
    text = (ROOT / "tests" / "logic" / "test_count.py").read_text()
    assert run.declared_cases("test_count") == text.count("@cocotb.test()") == 2


# the lock figures

def test_lock_reads_figures(monkeypatch, capsys, tmp_path):
    out = tmp_path / "lock.json"

    def fake(build, toplevel, module, extra_env, **kwargs):
        figures = {"cold_lock_us": 29.75, "relock_ns": [1.0, 67.0], "relock_cases": ["high 0 deg", "idle 0 deg"],
                   "relock_flips": [0, 1], "relock_pull_ns": [1.0, 2.0], "relock_order_ns": [61.0, 66.0],
                   "relock_swap_ns": [None, 67.0], "complete": True}
        Path(extra_env["MALQUAD_LOCK_JSON"]).write_text(json.dumps(figures))
        return "results"

    monkeypatch.setattr(run, "run_cocotb", fake)
    monkeypatch.setattr(run, "read_results", lambda path: [("lock_figures", True)])
    logic.lock(tmp_path, CASES / "model_tt.json", 4e9, out)
    assert json.loads(out.read_text())["relock_ns"] == [1.0, 67.0]


def test_lock_miss_is_a_figure(monkeypatch, tmp_path):
    out = tmp_path / "lock.json"

    def fake(build, toplevel, module, extra_env, **kwargs):
        figures = {"cold_lock_us": 29.75, "relock_ns": [1.0, None], "relock_cases": ["high 0 deg", "idle 0 deg"],
                   "relock_flips": [0, None], "relock_pull_ns": [1.0, None], "relock_order_ns": [61.0, None],
                   "relock_swap_ns": [None, None], "complete": True}
        Path(extra_env["MALQUAD_LOCK_JSON"]).write_text(json.dumps(figures))
        return "results"

    monkeypatch.setattr(run, "run_cocotb", fake)
    monkeypatch.setattr(run, "read_results", lambda path: [("lock_figures", False)])
    logic.lock(tmp_path, CASES / "model_tt.json", 4e9, out)
    assert json.loads(out.read_text())["relock_ns"] == [1.0, None]


def test_lock_failure_exits(monkeypatch, tmp_path):
    out = tmp_path / "lock.json"

    def fake(build, toplevel, module, extra_env, **kwargs):
        Path(extra_env["MALQUAD_LOCK_JSON"]).write_text(json.dumps({"cold_lock_us": None, "relock_ns": []}))
        return "results"

    monkeypatch.setattr(run, "run_cocotb", fake)
    monkeypatch.setattr(run, "read_results", lambda path: [("lock_figures", False)])
    with pytest.raises(SystemExit) as stop:
        logic.lock(tmp_path, CASES / "model_tt.json", 4e9, out)
    assert stop.value.code not in (0, None)


def test_lock_stale_figures_removed(monkeypatch, tmp_path):
    out = tmp_path / "lock.json"
    out.write_text(json.dumps({"cold_lock_us": 1.0, "relock_ns": [1.0]}))

    def fake(build, toplevel, module, extra_env, **kwargs):
        raise OSError("simulator died")

    monkeypatch.setattr(run, "run_cocotb", fake)
    with pytest.raises(OSError):
        logic.lock(tmp_path, CASES / "model_tt.json", 4e9, out)
    assert not out.exists()


def test_lock_missing_parameter_file(tmp_path):
    with pytest.raises(SystemExit) as stop:
        logic.lock(tmp_path, tmp_path / "absent.json", 4e9, tmp_path / "lock.json")
    assert stop.value.code not in (0, None)


def test_misses_are_read_and_garbled_lines_fail(tmp_path):
    good = tmp_path / "m.txt"
    good.write_text("# note\ntest_sequence.fail_window  no step on the fit\n")
    assert logic.read_misses(good) == {"test_sequence.fail_window": "no step on the fit"}
    bad = tmp_path / "b.txt"
    bad.write_text("fail_window\n")
    with pytest.raises(SystemExit):
        logic.read_misses(bad)


# the cold-lock cases

def fake_cold(monkeypatch, figures):
    def fake(build, toplevel, module, extra_env, **kwargs):
        if figures is not None:
            Path(extra_env["MALQUAD_COLD_JSON"]).write_text(json.dumps(figures))
        return "results"

    monkeypatch.setattr(run, "run_cocotb", fake)


FOUR = {"f_in_hz": 4.0e9, "cold_lock_us": 33.72, "counted": [8, 4, 6, 5], "bank": 5, "time_cycles": 3370, "note": ""}
FIVE = {"f_in_hz": 4.1e9, "cold_lock_us": 38.94, "counted": [8, 4, 2, 1, 0], "bank": 1, "time_cycles": 3892,
        "note": ""}


def cold_run(cases):
    return {"complete": True, "cases": cases}


@pytest.mark.parametrize("cases", [[FOUR, FIVE], [FIVE, FOUR]])
def test_cold_prints_the_slowest(monkeypatch, capsys, tmp_path, cases):
    fake_cold(monkeypatch, cold_run(cases))
    logic.cold(tmp_path, CASES / "model_tt.json", [case["f_in_hz"] for case in cases])
    out = capsys.readouterr().out
    assert "cold_lock_us = 38.94\n" in out and "count_windows = 5\n" in out and "time_cycles = 3892\n" in out
    assert "slowest at 4.1000 GHz" in out and "kept code 5" in out


def test_cold_miss_prints_no_figure(monkeypatch, capsys, tmp_path):
    missed = dict(FIVE, cold_lock_us=None, time_cycles=None, note="calibration ended in cal_fail")
    fake_cold(monkeypatch, cold_run([FOUR, missed]))
    logic.cold(tmp_path, CASES / "model_tt.json", [4.0e9, 4.1e9])
    out = capsys.readouterr().out
    assert "cold_lock_us" not in out and "cal_fail" in out


@pytest.mark.parametrize("figures", [None, dict(cold_run([FOUR]), complete=False), cold_run([]), {"complete": True},
                                     cold_run([dict(FOUR, cold_lock_us="33.7")]),
                                     cold_run([dict(FOUR, cold_lock_us=-1.0)]),
                                     cold_run([dict(FOUR, counted=[8, 16])]), cold_run([dict(FOUR, bank=None)]),
                                     cold_run([dict(FOUR, time_cycles=None)]), cold_run([dict(FOUR, f_in_hz="4e9")]),
                                     cold_run([dict(FOUR, cold_lock_us=None, note="")]), cold_run([FOUR, FIVE])])
def test_cold_missing_or_garbled_exits(monkeypatch, tmp_path, figures):
    fake_cold(monkeypatch, figures)
    with pytest.raises(SystemExit) as stop:
        logic.cold(tmp_path, CASES / "model_tt.json", [4.0e9])
    assert stop.value.code not in (0, None)


def test_cold_stale_figures_removed(monkeypatch, tmp_path):
    (tmp_path / "cold.json").write_text(json.dumps(cold_run([FOUR])))
    fake_cold(monkeypatch, None)
    with pytest.raises(SystemExit):
        logic.cold(tmp_path, CASES / "model_tt.json", [4.0e9])


def test_cold_missing_parameter_file(tmp_path):
    with pytest.raises(SystemExit) as stop:
        logic.cold(tmp_path, tmp_path / "absent.json", [4.1e9])
    assert stop.value.code not in (0, None)


def test_frequencies_list_and_range():
    assert logic.frequencies("3.9e9,4.1e9") == [3.9e9, 4.1e9]
    found = logic.frequencies("3.9e9:4.1e9:25e6")
    assert len(found) == 9 and found[0] == 3.9e9 and found[-1] == pytest.approx(4.1e9)


@pytest.mark.parametrize("text", ["", "4e9,x", "3.9e9:4.1e9", "3.9e9:4.1e9:0", "4.1e9:3.9e9:25e6",
                                  "3.9e9:4.1e9:30e6", "3.8e9", "4.2e9,4.0e9", "4e6"])
def test_frequencies_refused(text):
    with pytest.raises(logic.argparse.ArgumentTypeError):
        logic.frequencies(text)
