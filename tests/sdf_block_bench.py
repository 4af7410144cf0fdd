# Release testbench of fr_trng with SDF delays
import json
import os

import cocotb
from cocotb.triggers import Timer

RESET_NS = 10
RUN_NS = 20
TAPS = ("ring_tap", "ref_tap")
MIN_TOGGLES = 10


async def count(signal, counts, name):
    while True:
        await signal.value_change
        counts[name] += 1


@cocotb.test()
async def release(dut):
    log = dut._log
    inputs = json.loads(os.environ["BLOCK_INPUTS"])

    # hold every input low, which holds both rings in reset
    for name in inputs:
        getattr(dut, name).value = 0
    await Timer(RESET_NS, unit="ns")
    levels = {name: str(getattr(dut, name).value) for name in TAPS}
    log.info("taps after %d ns in reset: %s", RESET_NS, levels)
    assert all(level in "01" for level in levels.values()), f"a tap is unknown in reset: {levels}"

    # release both rings and count tap edges
    counts = dict.fromkeys(TAPS, 0)
    watchers = [cocotb.start_soon(count(getattr(dut, name), counts, name)) for name in TAPS]
    for name in inputs:
        if name.endswith("_reset_b"):
            getattr(dut, name).value = 1
    await Timer(RUN_NS, unit="ns")
    for watcher in watchers:
        watcher.cancel()
    for name, edges in counts.items():
        log.info("%s: %d edges in %d ns, %.0f MHz", name, edges, RUN_NS, edges / 2 / RUN_NS * 1e3)
    slow = [name for name, edges in counts.items() if edges < MIN_TOGGLES]
    assert not slow, f"fewer than {MIN_TOGGLES} edges in {RUN_NS} ns on {', '.join(slow)}"
