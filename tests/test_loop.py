import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import agreement  # noqa: E402
import corner  # noqa: E402
import locktrials  # noqa: E402
import loopdeck  # noqa: E402
import modelfit  # noqa: E402
import modelrows  # noqa: E402
import ngspice  # noqa: E402
import tuning  # noqa: E402
import waves  # noqa: E402


def run_bench(args, env_extra, tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_extra)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py"), *args], env=env,
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)


# judging an ngspice log

DONE = "No. of Data Rows : 100\nbinary raw file \"loop.raw\"\n"


def test_log_clean():
    assert ngspice.judge_log("Note: Starting dynamic gmin stepping\n" + DONE) == ([], [])


def test_log_varactor_overflow_is_a_note():
    bad, notes = ngspice.judge_log("Error: 1193.32 out of range for cosh\n" + DONE)
    assert bad == [] and "cosh" in notes[0]


def test_log_singular_matrix_then_stepping_completes():
    log = ("Warning: True gmin stepping failed\nNote: Starting source stepping\n"
           "Warning: singular matrix:  check node x.t5\nNote: Source stepping completed\n" + DONE)
    bad, notes = ngspice.judge_log(log)
    assert bad == [] and "singular" in notes[0]


def test_log_singular_matrix_then_transient_op():
    log = ("Warning: singular matrix:  check node x.t2\nWarning: source stepping failed\n"
           "Note: Transient op started\nNote: Transient op finished successfully\n" + DONE)
    assert ngspice.judge_log(log)[0] == []


def test_log_transient_op_failing_fails():
    log = ("Warning: singular matrix:  check node x.t2\nNote: Transient op started\n"
           "Error: Transient op failed, timestep too small\n" + DONE)
    assert ngspice.judge_log(log)[0]


def test_log_singular_matrix_left_standing_fails():
    log = "Note: Source stepping completed\nWarning: singular matrix:  check node x.t5\n" + DONE
    assert ngspice.judge_log(log)[0]


def test_log_failures():
    assert ngspice.judge_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n" + DONE)[0]
    assert ngspice.judge_log("Error: unknown subckt: xyz\n" + DONE)[0]
    assert ngspice.judge_log("Error: 3.0 out of range for exp\n" + DONE)[0]
    assert ngspice.judge_log("Note: Simulation executed from .control section\n")[0] == ["no data was written"]


# transistor count

NETLIST = """
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inv
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
xc m vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends buf
.subckt top a y vdd vss
x1 a n vdd vss buf
x2 n y vdd vss inv
r1 n vss 1k
.ends top
"""


def test_count_transistors_hierarchy():
    assert loopdeck.count_transistors(NETLIST, "top") == 6
    assert loopdeck.count_transistors(NETLIST, "buf") == 4


def test_count_transistors_missing_top():
    with pytest.raises(corner.BenchError):
        loopdeck.count_transistors(NETLIST, "malquad_top")


# direction of the tracking loop from the preset detuning

def ramp(slope):
    t = np.linspace(0, loopdeck.T_STOP, 2000)
    return t, 0.9 + slope * t


def test_tune_direction_sign():
    # core 10 mhz fast with frequency falling as vtune rises: vtune must rise
    t, v = ramp(2e6)
    assert loopdeck.tune_direction(t, v, -60e6, 10e6)[0] == 1
    assert loopdeck.tune_direction(t, v, 60e6, 10e6)[0] == -1
    assert loopdeck.tune_direction(t, v, -60e6, -10e6)[0] == -1
    t, v = ramp(-2e6)
    assert loopdeck.tune_direction(t, v, -60e6, 10e6)[0] == -1
    assert loopdeck.tune_direction(t, v, 60e6, 10e6)[0] == 1


def test_tune_direction_move_in_window():
    t, v = ramp(2e6)
    move = loopdeck.tune_direction(t, v, -60e6, 10e6)[1]
    assert move == pytest.approx(2e6 * (loopdeck.TUNE_WINDOW[1] - loopdeck.TUNE_WINDOW[0]), rel=0.01)


def test_tune_direction_static_fails():
    t, v = ramp(0.0)
    with pytest.raises(corner.BenchError):
        loopdeck.tune_direction(t, v, -60e6, 10e6)


def test_tune_direction_needs_a_detuning():
    t, v = ramp(2e6)
    with pytest.raises(corner.BenchError):
        loopdeck.tune_direction(t, v, -60e6, 0.5e6)


# the order latch

def latch(order, valid, t=None):
    t = np.linspace(0, 20e-9, 401) if t is None else t
    return {"time": t, "v(order)": np.asarray(order, float) * np.ones_like(t),
            "v(valid)": np.asarray(valid, float) * np.ones_like(t)}


def test_read_order_both_states():
    assert loopdeck.read_order(latch(1.8, 1.8), 1.8, 12e-9, 16e-9) is True
    assert loopdeck.read_order(latch(0.0, 1.8), 1.8, 12e-9, 16e-9) is False


def test_read_order_not_valid_fails():
    with pytest.raises(corner.BenchError):
        loopdeck.read_order(latch(1.8, 0.0), 1.8, 12e-9, 16e-9)


def test_read_order_changing_fails():
    t = np.linspace(0, 20e-9, 401)
    data = latch(0.0, 1.8, t)
    data["v(order)"] = np.where(t < 14e-9, 0.0, 1.8)
    with pytest.raises(corner.BenchError):
        loopdeck.read_order(data, 1.8, 12e-9, 16e-9)
    # the same flip before the window is no change inside it
    assert loopdeck.read_order(data, 1.8, 14.5e-9, 16e-9) is True


def test_read_order_missing_vector_fails():
    data = latch(1.8, 1.8)
    del data["v(valid)"]
    with pytest.raises(waves.WaveError):
        loopdeck.read_order(data, 1.8, 12e-9, 16e-9)


# the two step runs

def source_phase(step, t, f_in=4e9):
    """the input's phase in radians from the deck's own behavioural source"""
    line = next(line for line in loopdeck.input_source(f_in, 0.2, step).splitlines() if line.startswith("bsp"))
    argument = line.split("*sin", 1)[1]
    return eval(argument, {"pi": np.pi, "time": t})


def test_input_source_steps_in_their_own_run():
    t = np.array([loopdeck.T_PHASE - 1e-9, loopdeck.T_PHASE + 1e-9, loopdeck.T_STOP])
    plain = 2 * np.pi * 4e9 * t
    moved = source_phase("phase", t) - plain
    assert moved == pytest.approx([0.0, np.radians(loopdeck.PHASE_STEP_DEG), np.radians(loopdeck.PHASE_STEP_DEG)])
    moved = source_phase("freq", t) - plain
    assert moved == pytest.approx([0.0, 2 * np.pi * loopdeck.FREQ_STEP_HZ * 1e-9,
                                   2 * np.pi * loopdeck.FREQ_STEP_HZ * (loopdeck.T_STOP - loopdeck.T_FREQ)])
    t = np.array([loopdeck.T_PHASE + 1e-9, 300e-9])
    assert source_phase("none", t) - 2 * np.pi * 4e9 * t == pytest.approx([0.0, 0.0])
    with pytest.raises(corner.BenchError):
        loopdeck.input_source(4e9, 0.2, "both")


def test_steps_leave_their_windows_inside_the_run():
    assert loopdeck.LOCK_WINDOW[1] <= loopdeck.T_PHASE and loopdeck.TUNE_WINDOW[1] <= loopdeck.T_PHASE
    for t_step in (loopdeck.T_PHASE, loopdeck.T_FREQ):
        assert t_step - agreement.AGREE_BEFORE >= loopdeck.ORDER_WINDOW[1]
        assert t_step + agreement.AGREE_WINDOW <= loopdeck.T_STOP


def loop_run(offset_hz, t_stop=loopdeck.T_STOP, f_in=4e9):
    """a locked run at f_in whose I runs offset_hz off half the input after the step at 40 ns"""
    t = np.arange(0, t_stop, 1e-12)
    f_out = f_in / 2
    shift = offset_hz * np.maximum(t - 40e-9, 0.0)
    data = {"time": t, "v(ckin_p)": 0.9 + 0.05 * np.sin(2 * np.pi * f_in * t),
            "v(ckin_n)": 0.9 - 0.05 * np.sin(2 * np.pi * f_in * t), "i(vdd)": np.full_like(t, -0.02)}
    for k, name in enumerate(("i", "q", "ib", "qb")):
        data[f"v({name})"] = 0.9 + 0.9 * np.sin(2 * np.pi * (f_out * t + shift) - k * np.pi / 2)
    return data


def test_measure_loop_reads_each_step_from_its_own_run():
    still, drifting = loop_run(0.0), loop_run(1e6)
    # 1 MHz off half the input turns I by up to 3.6 deg of output in the last 10 ns
    figures = loopdeck.measure_loop(still, drifting, 1.8, 4e9)
    assert figures["lock_after_phase_deg"] < 0.2
    assert figures["lock_after_freq_deg"] == pytest.approx(3.6, rel=0.15)
    figures = loopdeck.measure_loop(drifting, still, 1.8, 4e9)
    assert figures["lock_after_phase_deg"] == pytest.approx(3.6, rel=0.15)
    assert figures["lock_after_freq_deg"] < 0.2
    assert figures["lock_err_deg"] < 0.2
    assert figures["quad_err_deg"] < 0.5
    assert figures["power_mw"] == pytest.approx(36.0, rel=0.01)


def stepped_run(offset_hz, t_i=39.998e-9, f_in=4e9):
    """5 ps samples, the input rising 1.2 ps after 40 ns but for its phase step there; I locked with a
    rising edge at t_i until 30 ns, then offset_hz off half the input"""
    t = np.arange(0, loopdeck.T_STOP, 5e-12)
    phase_in = 2 * np.pi * f_in * (t - 1.2e-12) + np.radians(loopdeck.PHASE_STEP_DEG) * (t > loopdeck.T_PHASE)
    f_out = f_in / 2
    phase_i = 2 * np.pi * (f_out * (t - t_i) + offset_hz * np.maximum(t - 30e-9, 0.0))
    data = {"time": t, "v(ckin_p)": 0.9 + 0.05 * np.sin(phase_in), "v(ckin_n)": 0.9 - 0.05 * np.sin(phase_in),
            "i(vdd)": np.full_like(t, -0.02)}
    for k, name in enumerate(("i", "q", "ib", "qb")):
        data[f"v({name})"] = 0.9 + 0.9 * np.sin(phase_i - k * np.pi / 2)
    return data


def test_lock_window_leaves_out_the_step():
    # measured against every input edge, an edge of I 2 ps before the step reads 0.68 deg here
    assert loopdeck.measure_loop(stepped_run(0.0), loop_run(0.0), 1.8, 4e9)["lock_err_deg"] < 0.05
    assert loopdeck.measure_loop(stepped_run(0.0, t_i=39.9e-9), loop_run(0.0), 1.8, 4e9)["lock_err_deg"] < 0.05
    # 1 MHz off half the input from 30 ns turns I by about 3.4 deg up to the last clean input edge
    drifting = loopdeck.measure_loop(stepped_run(1e6), loop_run(0.0), 1.8, 4e9)["lock_err_deg"]
    assert drifting == pytest.approx(3.4, rel=0.1)
    ref = np.array([39.0, 39.25, 39.5, 39.75, 39.9984, 40.25]) * 1e-9
    assert loopdeck.before_step(ref, 4e9) == pytest.approx(ref[:4])


def test_measure_loop_short_frequency_run_fails():
    with pytest.raises(waves.WaveError):
        loopdeck.measure_loop(loop_run(0.0), loop_run(0.0, t_stop=50e-9), 1.8, 4e9)


# the bank search

def curve(code):
    return 2.2e9 - 28e6 * code


def recorded(frequency):
    """the codes a search asks for, in order, and the frequency function that records them"""
    seen = []

    def measured(code):
        seen.append(code)
        return frequency(code)
    return seen, measured


def counts(table):
    """a count function over a table of counts, code 0 first"""
    return lambda code: table[code]


# falling by 4 counts a code from 353 at code 0, about 25 MHz a step
TABLE = [353 - 4 * code for code in range(16)]


def test_bank_search_visits_as_the_logic_does():
    seen, measured = recorded(counts(TABLE))
    # aim 312 lies between code 10 (313) and code 11 (309): 8, then 12, 10, 11
    assert tuning.bank_search(measured, 312) == 10
    assert seen == [8, 12, 10, 11]


def test_bank_search_keeps_the_nearer_code_either_side():
    assert tuning.bank_search(counts(TABLE), 312) == 10
    assert tuning.bank_search(counts(TABLE), 310) == 11


def test_bank_search_tie_keeps_the_slower_code():
    # 311 is two counts from code 10 (313) and from code 11 (309)
    assert tuning.bank_search(counts(TABLE), 311) == 11


def test_bank_search_fifth_window_at_code_0():
    seen, measured = recorded(counts(TABLE))
    assert tuning.bank_search(measured, 352) == 0
    assert seen == [8, 4, 2, 1, 0]
    seen, measured = recorded(counts(TABLE))
    assert tuning.bank_search(measured, 350) == 1
    assert seen[-1] == 0


def test_bank_search_reaches_code_15_without_a_fifth_window():
    seen, measured = recorded(counts(TABLE))
    assert tuning.bank_search(measured, 294) == 15
    assert seen == [8, 12, 14, 15]


def test_bank_search_one_count_beyond_an_end_is_kept():
    assert tuning.bank_search(counts(TABLE), 354) == 0
    assert tuning.bank_search(counts(TABLE), 292) == 15


def test_bank_search_out_of_reach_fails():
    with pytest.raises(corner.BenchError, match="below the aim"):
        tuning.bank_search(counts(TABLE), 355)
    with pytest.raises(corner.BenchError, match="above the aim"):
        tuning.bank_search(counts(TABLE), 291)


def test_bank_search_no_count_fails():
    with pytest.raises(corner.BenchError, match="no input"):
        tuning.bank_search(lambda code: 0, 311)


def test_bank_search_asks_ahead_for_both_next_codes():
    asked = []
    tuning.bank_search(counts(TABLE), 311, ahead=lambda code, step: asked.append((code, step)))
    assert asked == [(8, 4), (12, 2), (10, 1), (11, 0)]


def test_counted_is_160_a_ghz():
    assert tuning.counted(2.0e9) == 320
    assert tuning.counted(1.953e9) == 312
    assert tuning.counted(2.05e9) == 328


# the window step and the vtune it acts on

def test_settled_vtune_known_answer():
    # 10 MHz fast at the preset on -50 MHz/V settles 0.2 V above it
    assert tuning.settled_vtune(0.9, 2.010e9, 2.000e9, -50e6) == pytest.approx(1.1)
    assert tuning.settled_vtune(0.9, 1.990e9, 2.000e9, -50e6) == pytest.approx(0.7)


def test_window_step_inside_the_taps():
    assert tuning.window_step(7, 0.9, 1.8, -60e6) == 0
    assert tuning.window_step(7, 0.31, 1.8, -60e6) == 0
    assert tuning.window_step(7, 1.49, 1.8, -60e6) == 0


def test_window_step_direction_follows_kv():
    # high vtune on a falling kv means the tank is fast: more capacitance, a higher code
    assert tuning.window_step(7, 1.6, 1.8, -60e6) == 1
    assert tuning.window_step(7, 0.2, 1.8, -60e6) == -1
    assert tuning.window_step(7, 1.6, 1.8, 60e6) == -1
    assert tuning.window_step(7, 0.2, 1.8, 60e6) == 1


def test_range_margins_take_the_slower_core_at_the_top_and_the_faster_at_the_bottom():
    ends = {0: (2.080e9, 2.070e9), 15: (1.900e9, 1.910e9)}
    margins = tuning.range_margins(ends)
    assert margins["margin_high_mhz"] == pytest.approx(20.0)
    assert margins["margin_low_mhz"] == pytest.approx(40.0)
    # the same cores in the other order
    swapped = tuning.range_margins({0: (2.070e9, 2.080e9), 15: (1.910e9, 1.900e9)})
    assert swapped == pytest.approx(margins)


def test_range_margins_read_negative_where_the_bank_misses_an_end():
    margins = tuning.range_margins({0: (2.040e9, 2.045e9), 15: (1.960e9, 1.955e9)})
    assert margins["margin_high_mhz"] == pytest.approx(-10.0)
    assert margins["margin_low_mhz"] == pytest.approx(-10.0)


def test_range_margins_need_both_end_codes():
    with pytest.raises(KeyError):
        tuning.range_margins({0: (2.08e9, 2.07e9)})


def test_window_step_off_the_bank_fails():
    with pytest.raises(corner.BenchError):
        tuning.window_step(15, 1.6, 1.8, -60e6)
    with pytest.raises(corner.BenchError):
        tuning.window_step(0, 0.2, 1.8, -60e6)


def test_window_step_bad_inputs_fail():
    with pytest.raises(corner.BenchError):
        tuning.window_step(7, 0.9, 1.8, 0.0)
    with pytest.raises(corner.BenchError):
        tuning.window_step(7, 0.9, 0.0, -60e6)


# wrong input stops the bench

def run_under_signoff(tmp_path, netlist_text):
    """the bench as signoff starts it, with a header and the given netlist (None: no file)"""
    header = tmp_path / "header.spice"
    header.write_text("* tt sky130\n")
    netlist = tmp_path / "cells.spice"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    return run_bench(["loop"], {"SIGNOFF_HEADER": str(header), "SIGNOFF_CORNER": "tt",
                                "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}, tmp_path)


def test_missing_netlist(tmp_path):
    result = run_under_signoff(tmp_path, None)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr and "cannot be read" in result.stderr


def test_empty_netlist(tmp_path):
    result = run_under_signoff(tmp_path, "")
    assert result.returncode != 0
    assert "empty" in result.stderr


def test_netlist_without_a_cell(tmp_path):
    result = run_under_signoff(tmp_path, ".subckt bias a b\n.ends bias\n")
    assert result.returncode != 0
    assert "no subcircuit cml_rx" in result.stderr


def test_unknown_corner(tmp_path):
    result = run_bench(["loop", "--corner", "sf_cold"], {}, tmp_path)
    assert result.returncode != 0
    assert "unknown corner 'sf_cold'" in result.stderr


def test_wrong_kit(tmp_path):
    result = run_bench(["loop", "--kit", "nokit"], {}, tmp_path)
    assert result.returncode != 0
    assert "kit 'nokit' is not supported" in result.stderr


def test_wrong_kit_from_environment(tmp_path):
    result = run_bench(["tuning"], {"SIGNOFF_KIT": "nokit"}, tmp_path)
    assert result.returncode != 0
    assert "nokit" in result.stderr


def test_edge_delay_known_and_one_for_one():
    t = np.linspace(0, 5e-9, 50001)
    cause = np.sin(2 * np.pi * 2e9 * t)
    effect = np.sin(2 * np.pi * 2e9 * (t - 60e-12))
    assert tuning.edge_delay(t, cause, 0.0, effect, 0.0, 1e-9, 4e-9) == pytest.approx(60e-12, abs=0.2e-12)
    # swapped, the effect leads by 60 ps, so the next edge comes a period less 60 ps later
    assert tuning.edge_delay(t, effect, 0.0, cause, 0.0, 1e-9, 4e-9) == pytest.approx(440e-12, abs=0.2e-12)
    with pytest.raises(corner.BenchError):
        tuning.edge_delay(t, cause, 0.0, np.zeros_like(t), 0.0, 1e-9, 4e-9)


def test_rx_delay_from_input_circular():
    f = 4e9
    t = np.linspace(0, 3e-9, 60001)
    for delay in (30e-12, 240e-12):
        rx = np.sin(2 * np.pi * f * (t - delay))
        assert modelfit.rx_delay_from_input(t, rx, f, 1e-9, 3e-9) == pytest.approx(delay, abs=0.2e-12)
    with pytest.raises(corner.BenchError):
        modelfit.rx_delay_from_input(t, np.ones_like(t), f, 1e-9, 3e-9)


def test_step_gap_reads_the_largest_gap_and_latency():
    ref = np.arange(0, 40e-9, 0.25e-9)
    edges = np.arange(0.1e-9, 40e-9, 0.5e-9)
    t_step = 10e-9
    times = np.linspace(0, 30e-9, 301)
    model = -15 * np.exp(-times / 1.5e-9)
    # the transistors follow the model 0.3 ns late, plus a bump of 2 deg at one edge
    phase = np.where(edges < t_step, 5.0, 5.0 + 15 * np.exp(-np.maximum(edges - t_step - 0.3e-9, 0) / 1.5e-9))
    bump = np.argmin(np.abs(edges - 14.1e-9))
    phase[bump] += 2.0
    gap, tr, md = agreement.step_gap(edges, phase, ref, t_step, times, model, 0.3e-9)
    assert gap == pytest.approx(2.0, abs=0.05)
    phase[bump] -= 4.0
    gap, _, _ = agreement.step_gap(edges, phase, ref, t_step, times, model, 0.3e-9)
    assert gap == pytest.approx(2.0, abs=0.05)
    # without the latency the early edges differ by much more
    phase[bump] += 2.0
    gap, _, _ = agreement.step_gap(edges, phase, ref, t_step, times, model, 0.0)
    assert gap > 2.0
    with pytest.raises(corner.BenchError):
        agreement.step_gap(edges[:3], phase[:3], ref, t_step, times, model, 0.3e-9)


# the transistor lock range

def test_lock_phases_read_the_tank_against_the_input():
    f = 2e9
    t = np.linspace(0, 40e-9, 400001)
    locked = 0.3 * np.cos(2 * np.pi * f * t + np.radians(40.0))
    phases = locktrials.lock_phases(t, locked, f, locktrials.LOCK_READS)
    assert phases == pytest.approx([40.0, 40.0, 40.0], abs=0.05)
    assert locktrials.holds_lock(phases)
    # 1 MHz off: the phase turns 1.44 deg in 4 ns, and the sign follows the offset
    beating = 0.3 * np.cos(2 * np.pi * (f + 1e6) * t)
    phases = locktrials.lock_phases(t, beating, f, locktrials.LOCK_READS)
    assert np.diff(phases) == pytest.approx([1.44, 1.44], abs=0.05)
    assert not locktrials.holds_lock(phases)
    assert not locktrials.holds_lock([10.0, 10.2, 9.0])
    # a wrap through 180 deg is a small step
    assert locktrials.holds_lock([179.8, -179.9, 179.9])


def test_lock_edges():
    points = {1.95e9: (False, 0.0), 1.97e9: (True, 0.0), 2.01e9: (True, 0.0), 2.05e9: (True, 0.0)}
    edges = locktrials.lock_edges(points)
    assert edges == {"low_in": 1.97e9, "low_out": 1.95e9, "high_in": 2.05e9, "high_out": None}
    # the same points given in the other order
    assert locktrials.lock_edges(dict(reversed(list(points.items())))) == edges


def test_next_trials_halve_a_bracket_and_step_out():
    points = {1.95e9: (False, 0.0), 1.97e9: (True, 0.0), 2.01e9: (True, 0.0), 2.05e9: (True, 0.0)}
    trials = locktrials.next_lock_trials(points, 2.0e9, step=8e6, bracket=14e6)
    # the low bracket of 20 MHz halved; above, the held trials span 40 MHz, so the step out is 40
    assert trials == pytest.approx([1.96e9, 2.09e9])
    narrow = {1.96e9: (False, 0.0), 1.97e9: (True, 0.0), 2.01e9: (True, 0.0), 2.02e9: (False, 0.0)}
    assert locktrials.next_lock_trials(narrow, 2.0e9, step=8e6, bracket=14e6) == []


def test_next_trials_step_in_where_a_side_only_lost():
    # the pairs across both predicted edges all lost: each edge is looked for a step inside its pair
    points = {1.87e9: (False, 0.0), 1.878e9: (False, 0.0), 2.078e9: (False, 0.0), 2.086e9: (False, 0.0)}
    assert locktrials.next_lock_trials(points, 1.978e9, step=8e6) == pytest.approx([1.886e9, 2.07e9])
    # one side held, the other only lost
    points = {1.87e9: (False, 0.0), 1.878e9: (True, 0.0), 2.078e9: (False, 0.0), 2.086e9: (False, 0.0)}
    assert locktrials.next_lock_trials(points, 1.978e9, step=8e6) == pytest.approx([2.07e9])
    # three lost trials spanning 16 MHz step in by 16
    points = {1.87e9: (False, 0.0), 1.878e9: (False, 0.0), 1.886e9: (False, 0.0), 2.0e9: (True, 0.0)}
    assert locktrials.side_trial(points, 1.978e9, -1, step=8e6) == pytest.approx(1.902e9)
    # a lost trial within a step of the middle sends the next trial to the middle itself
    assert locktrials.side_trial({1.982e9: (False, 0.0)}, 1.978e9, 1, step=8e6) == pytest.approx(1.978e9)


def test_next_trials_fail_without_a_trial_on_a_side():
    with pytest.raises(corner.BenchError):
        locktrials.side_trial({1.9e9: (True, 0.0)}, 2.0e9, 1)


def test_lock_edges_fail_without_lock_or_with_a_gap():
    with pytest.raises(corner.BenchError):
        locktrials.lock_edges({1.95e9: (False, 0.0), 2.0e9: (False, 0.0)})
    with pytest.raises(corner.BenchError):
        locktrials.lock_edges({1.95e9: (True, 0.0), 1.98e9: (False, 0.0), 2.0e9: (True, 0.0)})


def test_first_lock_trials_straddle_the_predicted_edges():
    trials = locktrials.first_lock_trials(2.0e9, (5e6, 40e6))
    half = locktrials.LOCK_BRACKET / 2
    edge = locktrials.LOCK_AIM * 40e6
    assert trials == pytest.approx([2.005e9 - edge + half, 2.005e9 - edge - half,
                                    2.005e9 + edge - half, 2.005e9 + edge + half])
    # without the model, about the configured offset's middle
    plain = locktrials.first_lock_trials(2.0e9)
    assert np.mean(plain) == pytest.approx(2.0e9 + tuning.PULL_OFFSET_HZ)
    assert np.diff(plain) == pytest.approx([locktrials.LOCK_STEP] * 3)
    with pytest.raises(corner.BenchError):
        locktrials.first_lock_trials(2.0e9, (0.0, 1.5 * locktrials.LOCK_BRACKET))


def test_lock_middle_and_its_error():
    edges = {"low_in": 1.97e9, "low_out": 1.96e9, "high_in": 2.05e9, "high_out": 2.054e9}
    middle, error = locktrials.lock_middle(edges)
    assert middle == pytest.approx(0.5 * (1.965e9 + 2.052e9))
    assert error == pytest.approx(5e6)
    # the wider bracket sets the error whichever edge it is
    swapped = {"low_in": 1.97e9, "low_out": 1.966e9, "high_in": 2.05e9, "high_out": 2.06e9}
    assert locktrials.lock_middle(swapped)[1] == pytest.approx(5e6)


def test_vtune_rate_reads_the_slope_before_the_step():
    t = np.linspace(0.0, 70e-9, 7001)
    # 4 mV/ns rising up to the step at 65 ns, then falling twice as fast: only the part before counts
    vtune = np.where(t < 65e-9, 0.9 + 4e6 * t, 0.9 + 4e6 * 65e-9 - 8e6 * (t - 65e-9))
    assert agreement.vtune_rate(t, vtune, 65e-9) == pytest.approx(4e6, rel=1e-3)
    assert agreement.vtune_rate(t, 2.0 - vtune, 65e-9) == pytest.approx(-4e6, rel=1e-3)


def test_vtune_rate_fails_without_samples_before_the_step():
    t = np.linspace(66e-9, 70e-9, 50)
    with pytest.raises(corner.BenchError):
        agreement.vtune_rate(t, np.full_like(t, 0.9), 65e-9)


def test_model_track_starts_the_filter_with_the_given_slope():
    params = json.loads((ROOT / "tests" / "cases" / "model_tt.json").read_text())
    still = agreement.model_track(params, params["bank_code"], 0, params["vtune_preset_v"], params["f_in_hz"],
                             lambda plant: None, 5e-9)
    moving = agreement.model_track(params, params["bank_code"], 0, params["vtune_preset_v"], params["f_in_hz"],
                              lambda plant: None, 5e-9, rate=4e6)
    # a filter that starts with current through R2 keeps vtune moving, so core A's phase moves
    # with no step at all; at rest only the pump's own current at the lock point moves it
    assert abs(moving[1][-1]) > 5 * abs(still[1][-1])


# relock by the cores a case flipped

WORST = {"none": {"cases": 25, "missed": 0, "relock_ns": 6.0, "case": "high a 130 deg b 220 deg",
                  "set_by": "pull-in", "pull_ns": 6.0, "order_ns": 61.0, "swap_ns": None},
         "one": {"cases": 60, "missed": 0, "relock_ns": 62.0, "case": "high a 0 deg b 30 deg",
                 "set_by": "swap", "pull_ns": 4.0, "order_ns": 61.0, "swap_ns": 62.0},
         "both": None}


def test_relock_groups_print_each_worst_and_its_parts(capsys):
    modelrows.print_relock_groups(WORST)
    out = capsys.readouterr().out
    assert "relock_flip_none_ns = 6\n" in out and "relock_flip_one_ns = 62\n" in out
    assert "relock_flip_one_swap_ns = 62\n" in out and "relock_flip_none_swap_ns" not in out
    assert "set by swap" in out and "relock, both flipped: no figure" in out


def test_logic_lock_garbled_worst_fails(tmp_path, monkeypatch):
    figures = {"cold_lock_us": 31.3, "relock_ns": [6.0] * modelrows.MIN_RELOCK_CASES,
               "relock_worst": {"one": {"cases": 1}}}

    def fake_run(argv, cwd, stdout, stderr):
        Path(argv[argv.index("--json") + 1]).write_text(json.dumps(figures))
        return subprocess.CompletedProcess(argv, 0)

    monkeypatch.setattr(modelrows.subprocess, "run", fake_run)
    setup = type("S", (), {"rundir": tmp_path, "spec": {"f_in": 4e9}})()
    with pytest.raises(corner.BenchError, match="garbled"):
        modelrows.logic_lock(setup, {"corner": "tt"})
    figures["relock_worst"] = WORST
    assert modelrows.logic_lock(setup, {"corner": "tt"})["relock_worst"] == WORST
    del figures["relock_worst"]
    with pytest.raises(corner.BenchError, match="garbled"):
        modelrows.logic_lock(setup, {"corner": "tt"})


# batches that share the machine

def test_batch_starts_its_first_run_whatever_the_load():
    assert ngspice.may_start([], ["a"], None, lambda: 0)
    assert not ngspice.may_start(["r"], ["a"], None, lambda: 0)
    assert ngspice.may_start(["r"], ["a"], None, lambda: 1)
    assert not ngspice.may_start(["r", "s"], ["a"], 2, lambda: 5)
    assert not ngspice.may_start([], [], None, lambda: 8)


def test_ngspice_runs_counts_by_command_name(tmp_path):
    for pid, name in ((11, "ngspice"), (12, "python3"), (13, "ngspice")):
        (tmp_path / str(pid)).mkdir()
        (tmp_path / str(pid) / "comm").write_text(name + "\n")
    (tmp_path / "self").mkdir()
    (tmp_path / "14").mkdir()
    assert ngspice.ngspice_runs(tmp_path) == 2


def test_print_lock_range_aim_error_against_core_b(capsys):
    lock = {"low_hz": 1.935e9, "high_hz": 2.083e9, "middle_hz": 2.009e9, "half_range_hz": 74e6,
            "bracket_hz": 8e6, "points": {1: 0, 2: 0}, "cpu_s": 60.0}
    tune = {"f_a": 2.0055e9, "f_b": 2.0035e9}
    locktrials.print_lock_range(lock, tune, {"lock_range_hz": 77.8e6})
    out = capsys.readouterr().out
    assert "pull_measured_mhz = 3.50\n" in out and "pull_counted_mhz = 5.50\n" in out
    assert f"aim_error_mhz = {5.5 - tuning.PULL_OFFSET_HZ / 1e6:.2f}\n" in out
    assert "model_over_transistor_lock_range = 1.0514\n" in out



# tune_sign from the preset and the two detuned decks
class FakeSetup:
    spec = {"f_in": 4.0e9}


def ramp(rate):
    t = np.linspace(0, 40e-9, 401)
    return t, 0.9 + rate * np.clip(t - 15e-9, 0, None)


def test_tune_sign_reads_every_deck_whose_detuning_shows_a_direction(capsys):
    import loop
    # the middle 1 MHz above the target: the preset's detuning is inside the 2 MHz reading error
    lock = {"middle_hz": 2.001e9, "bracket_hz": 4e6}
    tune = {"kv_hz_per_v": -68e6, "f_a": 2.0e9}
    t, v = ramp(-1e6)
    data = {"time": t, "v(vtune)": v}
    # target 10 MHz up: the core is 9 MHz slow, so vtune must fall (kv negative); 10 MHz down: rise
    detuned = {10e6: ramp(-1e6), -10e6: ramp(1e6)}
    figures = loop.tune_sign(FakeSetup(), tune, lock, None, data, detuned)
    assert figures["tune_sign"] == 1
    assert figures["tune_readings"] == 2
    assert "preset reading not made" in capsys.readouterr().out


def test_tune_sign_takes_the_lowest_reading():
    import loop
    lock = {"middle_hz": 2.001e9, "bracket_hz": 4e6}
    tune = {"kv_hz_per_v": -68e6, "f_a": 2.0e9}
    data = {"time": ramp(-1e6)[0], "v(vtune)": ramp(-1e6)[1]}
    # the lower target's deck moves the wrong way
    figures = loop.tune_sign(FakeSetup(), tune, lock, None, data, {10e6: ramp(-1e6), -10e6: ramp(-1e6)})
    assert figures["tune_sign"] == -1
    figures = loop.tune_sign(FakeSetup(), tune, lock, None, data, {10e6: ramp(1e6), -10e6: ramp(1e6)})
    assert figures["tune_sign"] == -1


def test_tune_sign_without_a_reading_fails():
    import loop
    lock = {"middle_hz": 2.0e9, "bracket_hz": 40e6}
    tune = {"kv_hz_per_v": -68e6, "f_a": 2.0e9}
    data = {"time": ramp(-1e6)[0], "v(vtune)": ramp(-1e6)[1]}
    with pytest.raises(corner.BenchError):
        loop.tune_sign(FakeSetup(), tune, lock, None, data, {10e6: ramp(-1e6), -10e6: ramp(1e6)})
