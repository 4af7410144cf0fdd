# Setup and hold testbench of the fr_detff_1 model
import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, Timer

SETTLE_NS = 5
AFTER_NS = 2


def level(dut):
    return str(dut.Q.value).lower()


async def prepare(dut, before, old):
    """Leave CLK at 'before' and D and Q at 'old', both latches written long ago."""
    dut.CLK.value = before
    dut.D.value = old
    await Timer(SETTLE_NS, unit="ns")
    for clock in (1 - before, before):
        dut.CLK.value = clock
        await Timer(SETTLE_NS, unit="ns")
    assert level(dut) == str(old), f"Q is {level(dut)} after two clean edges with D = {old}"


async def race(dut, clock_edge, data_edge, offset_ps):
    """Move D 'offset_ps' after the CLK edge (before it where negative); return Q and its delay."""
    before = 0 if clock_edge == "rise" else 1
    old = 0 if data_edge == "rise" else 1
    await prepare(dut, before, old)

    # make both edges, the earlier one first
    first, second = ("D", "CLK") if offset_ps < 0 else ("CLK", "D")
    values = {"CLK": 1 - before, "D": 1 - old}
    getattr(dut, first).value = values[first]
    if offset_ps:
        await Timer(abs(offset_ps), unit="ps")
    edge_at = get_sim_time("ps") if second == "CLK" else get_sim_time("ps") - abs(offset_ps)
    getattr(dut, second).value = values[second]

    # time the first change of Q after the clock edge
    end = edge_at + AFTER_NS * 1000
    moved = None
    while get_sim_time("ps") < end:
        await First(dut.Q.value_change, Timer(end - get_sim_time("ps"), unit="ps"))
        if moved is None and level(dut) != str(old):
            moved = get_sim_time("ps") - edge_at
    return level(dut), moved


@cocotb.test()
async def windows(dut):
    log = dut._log
    cases = json.loads(os.environ["DETFF_CASES"])
    log.info("%d cases at the %s windows", len(cases), os.environ["DETFF_CORNER"])
    failures = []
    for case in cases:
        value, moved = await race(dut, case["clock_edge"], case["data_edge"], case["offset_ps"])
        delay = f", Q moved {moved} ps after the edge" if moved is not None else ""
        log.info("%s: Q = %s%s", case["name"], value, delay)
        if value != case["q"]:
            failures.append(f"{case['name']}: Q = {value}, expected {case['q']}")
        elif case.get("delay_ps") is not None and moved != case["delay_ps"]:
            failures.append(f"{case['name']}: Q moved {moved} ps after the edge, the model's path gives "
                            f"{case['delay_ps']} ps")
    assert not failures, "; ".join(failures)
