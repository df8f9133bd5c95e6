"""Cold locks on one parameter set at each of a list of inputs, with the codes the search counted and
the TIME register: the cold-lock cases that benches/logic.py cold prints for the sign-off."""

import os

import cocotb
from cocotb.triggers import Timer

from harness import LOCK_TOLERANCE_DEG, S_COUNT, S_FAIL, S_LOCKED, TIME, Bench, get_ns, write_json

# microseconds from enable before a case gives up, well beyond the 40 us limit
LIMIT_US = 80


def codes_counted(trace):
    """the bank codes in the count state, in order, from Bench.record's rows (time, state, bank, ...)"""
    counted = []
    for _, state, bank, *_ in trace:
        if state == S_COUNT and (not counted or counted[-1] != bank):
            counted.append(bank)
    return counted


async def one_case(dut, f_in):
    found = {"f_in_hz": f_in, "cold_lock_us": None, "counted": [], "bank": None, "time_cycles": None, "note": ""}
    bench = Bench(dut, f_in_hz=f_in)
    await bench.start()
    await bench.configure()
    start = await bench.enable()
    end = await bench.wait_state({S_LOCKED, S_FAIL}, LIMIT_US, trace=True)
    found["counted"] = codes_counted(bench.trace)
    found["bank"] = int(dut.bank.value)
    if end is None:
        found["note"] = f"calibration still running {LIMIT_US} us after enable"
    elif bench.state() == S_FAIL:
        found["note"] = "calibration ended in cal_fail"
    elif not bench.plant.locked(LOCK_TOLERANCE_DEG):
        found["note"] = (f"plant not within {LOCK_TOLERANCE_DEG} deg at the end of calibration "
                         f"({bench.plant.phase_err_deg():.2f} deg)")
    else:
        found["cold_lock_us"] = round((end - start) / 1000.0, 3)
        found["time_cycles"], _ = await bench.read(TIME)
    bench.stop()
    await Timer(100, unit="ns")
    dut.rst_n.value = 0
    await Timer(100, unit="ns")
    return found


@cocotb.test()
async def cold_cases(dut):
    out = os.environ["MALQUAD_COLD_JSON"]
    inputs = [float(f) for f in os.environ["MALQUAD_F_INS"].split(",")]
    figures = {"complete": False, "cases": []}
    write_json(out, figures)
    for f_in in inputs:
        figures["cases"].append(await one_case(dut, f_in))
        write_json(out, figures)
    figures["complete"] = True
    write_json(out, figures)
    missed = [case["f_in_hz"] for case in figures["cases"] if case["cold_lock_us"] is None]
    assert not missed, f"no cold lock at {missed} Hz"
