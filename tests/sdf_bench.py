# Delay testbench of the SDF pair
import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, Timer

SETTLE_NS = 5
WINDOW_NS = 3


async def delay_after(dut, signal, driven, value):
    """Drive 'driven' to 'value' and return the ps until 'signal' changes, or None."""
    before = str(signal.value)
    getattr(dut, driven).value = value
    start = get_sim_time("ps")
    end = start + WINDOW_NS * 1000
    while get_sim_time("ps") < end:
        await First(signal.value_change, Timer(end - get_sim_time("ps"), unit="ps"))
        if str(signal.value) != before:
            return get_sim_time("ps") - start
    return None


@cocotb.test()
async def delays(dut):
    log = dut._log
    expected = json.loads(os.environ["SDF_EXPECTED"])
    measured = {}

    # start with every input low and Q known
    dut.a.value = 0
    dut.d.value = 0
    dut.clk.value = 0
    await Timer(SETTLE_NS, unit="ns")
    dut.clk.value = 1
    await Timer(SETTLE_NS, unit="ns")
    dut.clk.value = 0
    await Timer(SETTLE_NS, unit="ns")
    assert str(dut.q.value) == "0", f"q is {dut.q.value} after two clean edges with d low"

    # delay cell, both edges
    for level, edge in ((1, "rise"), (0, "fall")):
        measured[f"delay_cell {edge}"] = await delay_after(dut, dut.y, "a", level)
        await Timer(SETTLE_NS, unit="ns")

    # each CLK edge moves Q both ways, with D set long before the edge
    for clock, data, key in ((1, 1, "posedge rise"), (0, 0, "negedge fall"),
                             (1, 0, None), (0, 1, "negedge rise"), (1, 0, "posedge fall")):
        dut.d.value = data
        await Timer(SETTLE_NS, unit="ns")
        delay = await delay_after(dut, dut.q, "clk", clock)
        if key:
            measured[f"capture {key}"] = delay
        await Timer(SETTLE_NS, unit="ns")

    failures = []
    for key, value in measured.items():
        log.info("%s: %s ps, expected %s ps", key, value, expected[key])
        if value != expected[key]:
            failures.append(f"{key} took {value} ps, expected {expected[key]} ps")
    assert not failures, "; ".join(failures)
