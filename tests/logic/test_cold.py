"""One cold lock on a given parameter set and input, with the codes the search counted and the TIME
register: the cold-lock case that benches/logic.py cold prints for the sign-off."""

import os

import cocotb
from cocotb.triggers import RisingEdge

from harness import LOCK_TOLERANCE_DEG, S_COUNT, S_FAIL, S_LOCKED, TIME, Bench, get_ns, write_json

# refclk cycles from enable before the case gives up, well beyond the 40 us limit
LIMIT_CYCLES = 8000


@cocotb.test()
async def cold_case(dut):
    out = os.environ["MALQUAD_COLD_JSON"]
    figures = {"complete": False, "cold_lock_us": None, "counted": [], "bank": None, "time_cycles": None,
               "note": ""}
    write_json(out, figures)
    bench = Bench(dut)
    await bench.start()
    await bench.configure()
    start = await bench.enable()
    counted, end = figures["counted"], None
    for _ in range(LIMIT_CYCLES):
        await RisingEdge(dut.refclk)
        state = bench.state()
        bank = int(dut.bank.value)
        if state == S_COUNT and (not counted or counted[-1] != bank):
            counted.append(bank)
        if state in (S_LOCKED, S_FAIL):
            end = get_ns()
            break
    figures["bank"] = int(dut.bank.value)
    if end is None:
        figures["note"] = f"calibration still running {LIMIT_CYCLES} cycles after enable"
    elif bench.state() == S_FAIL:
        figures["note"] = "calibration ended in cal_fail"
    elif not bench.plant.locked(LOCK_TOLERANCE_DEG):
        figures["note"] = f"plant not within {LOCK_TOLERANCE_DEG} deg at the end of calibration " \
                          f"({bench.plant.phase_err_deg():.2f} deg)"
    else:
        figures["cold_lock_us"] = round((end - start) / 1000.0, 3)
        figures["time_cycles"], _ = await bench.read(TIME)
    figures["complete"] = True
    write_json(out, figures)
    bench.stop()
    assert figures["cold_lock_us"] is not None, figures["note"]
