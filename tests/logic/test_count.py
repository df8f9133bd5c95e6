import json
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from harness import PARAMS, REFCLK_NS, get_ps


async def divider(dut, f_hz, offset_ps):
    """div as a clock at f_hz, edges placed by accumulated time"""
    half_ps = 0.5e12 / f_hz
    edge = get_ps() + offset_ps
    level = 0
    while True:
        edge += half_ps
        await Timer(max(1, round(edge - get_ps())), unit="ps")
        level ^= 1
        dut.div.value = level


async def window(dut, limit_cycles=1000):
    await RisingEdge(dut.refclk)
    dut.start.value = 1
    await RisingEdge(dut.refclk)
    dut.start.value = 0
    for _ in range(limit_cycles):
        await RisingEdge(dut.refclk)
        if int(dut.done.value):
            return int(dut.count.value), int(dut.timeout.value)
    raise AssertionError("no done from the counter")


async def reset(dut):
    dut.start.value = 0
    dut.div.value = 0
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.refclk, REFCLK_NS, unit="ns").start())
    await Timer(35, unit="ns")
    dut.rst_n.value = 1


@cocotb.test()
async def known_answer_counts(dut):
    """count = 160 counts a GHz of output, +-1, at the band ends and the bank ends"""
    params = json.loads(PARAMS.read_text())
    await reset(dut)
    bank_ends = (params["bank_hz"][15], params["bank_hz"][0])
    rng = random.Random(3)
    misses = []
    for f_out in (1.95e9, 2.05e9, *bank_ends):
        expected = params["count_per_ghz"] * f_out / 1e9
        for trial in range(4):
            task = cocotb.start_soon(divider(dut, f_out / 32, rng.uniform(0, 32e12 / f_out)))
            await Timer(rng.randrange(30, 200), unit="ns")
            got, timeout = await window(dut)
            task.cancel()
            dut._log.info(f"f_out {f_out / 1e9:.4f} GHz: count {got}, expected {expected:.2f}")
            if timeout or abs(got - expected) > 1.0:
                misses.append((f_out, got, expected))
    assert not misses, f"counts off by more than one: {misses}"


@cocotb.test()
async def stopped_divider_times_out(dut):
    await reset(dut)
    await Timer(100, unit="ns")
    got, timeout = await window(dut)
    assert timeout == 1 and got == 0, f"count {got}, timeout {timeout} with div stopped"
