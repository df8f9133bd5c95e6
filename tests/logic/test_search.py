import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from harness import CODES, CTRL, PULL, REFCLK_NS, ROOT, S_COUNT, S_FAIL, S_INJECT, STATUS, TARGET, Bench

CASES = Path(os.environ.get("MALQUAD_SEARCH_CASES", ROOT / "tests" / "cases" / "search_cases.json"))
OUT = os.environ.get("MALQUAD_SEARCH_OUT")

WINDOW = 512
DIV_DELAY_NS = 3
DIV_HIGH_NS = 3
# start wait, five windows with their handshakes, and margin
LIMIT_CYCLES = 100 + 5 * (WINDOW + 40) + 400


class Registers(Bench):
    """APB access alone, with no plant behind the pins"""

    def __init__(self, dut):
        self.dut = dut


async def divider(dut, table):
    """div at table[bank] counts a window: its rising edges fall mid-cycle, spread so that any WINDOW
    cycles at one code hold exactly that many"""
    phase = 0
    while True:
        await RisingEdge(dut.refclk)
        phase += table[int(dut.bank.value)]
        if phase >= WINDOW:
            phase -= WINDOW
            await Timer(DIV_DELAY_NS, unit="ns")
            dut.div.value = 1
            await Timer(DIV_HIGH_NS, unit="ns")
            dut.div.value = 0


async def run_case(dut, registers, case, table):
    dut.rst_n.value = 0
    await Timer(35, unit="ns")
    dut.rst_n.value = 1
    await RisingEdge(dut.refclk)
    task = cocotb.start_soon(divider(dut, table))

    assert await registers.write(TARGET, case["target"]) == 0, f"{case['name']}: target refused"
    if case["pull"] is not None:
        assert await registers.write(PULL, case["pull"]) == 0, f"{case['name']}: pull refused"
    pull, _ = await registers.read(PULL)
    assert await registers.write(CTRL, 1) == 0, f"{case['name']}: enable refused"

    # the codes counted and their counts, in order
    visited, counts = [], []
    finished = False
    for _ in range(LIMIT_CYCLES):
        await RisingEdge(dut.refclk)
        state = int(dut.state.value)
        if state == S_COUNT and int(dut.count_start.value):
            visited.append(int(dut.bank.value))
        if state == S_COUNT and int(dut.count_done.value):
            counts.append(int(dut.count.value))
        if state in (S_INJECT, S_FAIL):
            finished = True
            break

    state = int(dut.state.value)
    status, _ = await registers.read(STATUS)
    codes, _ = await registers.read(CODES)
    task.cancel()
    dut.div.value = 0
    return {"name": case["name"], "finished": finished, "state": state, "status": status, "codes": codes,
            "pull": pull, "visited": visited,
            "counts": counts}


@cocotb.test()
async def search_choices(dut):
    """the search's choice on each case's table of counts"""
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "div", "order", "valid", "cmp"):
        getattr(dut, name).value = 0
    # the forwarded clock is present throughout, so no case ends on the input time-out
    dut.ck_ok.value = 1
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.refclk, REFCLK_NS, unit="ns").start())

    book = json.loads(CASES.read_text())
    registers = Registers(dut)
    records = []
    for case in book["cases"]:
        record = await run_case(dut, registers, case, book["tables"][case["table"]])
        dut._log.info(f"{case['name']}: state {record['state']}, bank {record['codes'] & 0xF}, "
                      f"counted {record['visited']}")
        records.append(record)

    if OUT:
        Path(OUT).write_text(json.dumps(records, indent=1) + "\n")
    unfinished = [record["name"] for record in records if not record["finished"]]
    assert not unfinished, f"the search did not end within {LIMIT_CYCLES} cycles: {unfinished}"
