import os

import cocotb
from cocotb.triggers import Timer

from harness import S_LOCKED, Bench, i_leads_q, write_json
from test_sequence import cold_lock

LEVELS = ("high", "low", "idle")
# return phases of cores A and B in output degrees, each taken independently: A steps through the
# cycle and B visits every step too, in another order
RETURN_DEG = [(10 * k, 10 * ((7 * k + 3) % 36)) for k in range(36)]
# per case, beside relock_ns and the cores flipped: the end of each part in ns from the input's return
TIMES = {"relock_pull_ns": "pull_ns", "relock_order_ns": "order_ns", "relock_swap_ns": "swap_ns"}


def rounded(time):
    return None if time is None else round(time, 1)


@cocotb.test()
async def lock_figures(dut):
    """cold lock, then relock after a 100 ns gap at every stop level and pair of return phases"""
    out = os.environ["MALQUAD_LOCK_JSON"]
    figures = {"cold_lock_us": None, "relock_ns": [], "relock_cases": [], "relock_flips": [],
               **{field: [] for field in TIMES}}
    write_json(out, figures)
    bench = Bench(dut)
    await bench.start()
    try:
        figures["cold_lock_us"] = round(await cold_lock(bench), 3)
    except AssertionError as error:
        # no relock sweep without a lock to leave; the figures say why
        figures["cold_note"] = str(error)
        figures["complete"] = True
        write_json(out, figures)
        bench.stop()
        raise
    write_json(out, figures)
    await Timer(1, unit="us")
    misses = []
    for level in LEVELS:
        for phase, phase_b in RETURN_DEG:
            relock = await bench.gap(level, phase, b_deg=phase_b)
            figures["relock_cases"].append(f"{level} a {phase} deg b {phase_b} deg")
            figures["relock_ns"].append(rounded(relock))
            parts = bench.relock_parts
            figures["relock_flips"].append(parts["flips"])
            for field, part in TIMES.items():
                figures[field].append(rounded(parts[part]))
            write_json(out, figures)
            if relock is None or not i_leads_q(bench.plant) or parts["flips"] is None:
                misses.append((level, phase, phase_b))
            await bench.wait_state({S_LOCKED}, 2)
            await Timer(1, unit="us")
    figures["complete"] = True
    write_json(out, figures)
    dut._log.info(f"cold lock {figures['cold_lock_us']} us, relock {figures['relock_ns']} ns")
    bench.stop()
    assert not misses, f"no relock with I leading Q after {misses}"
