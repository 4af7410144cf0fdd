# Sampler testbench of fr_trng
import random
import re
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from fickle_ring.resetstate import DRIVE, RESET_NS, stage_values

MODEL = Path(__file__).resolve().parent.parent / "verilog" / "fr_detff_1.v"
SAMPLED = 8
RESET_EDGES = 4
SETTLE_NS = 10
TIMED_PERIODS = 8
SAMPLES = 48
SPACING_PS = 1000
READ_BEFORE_PS = 10
SEED = 1


def level(signal):
    return str(signal.value).lower()


def now_ps():
    return get_sim_time("ps")


def widest_window_ps():
    """The widest setup or hold of the fr_detff_1 model at tt, in ps."""
    text = MODEL.read_text()
    typical = text[text.index("`else"):text.index("`endif")]
    values = [abs(float(value)) for value in re.findall(r"parameter real (?:SETUP|HOLD)_\w+ = (\S+);", typical)]
    assert len(values) == 8, f"{MODEL.name}: {len(values)} tt setup and hold windows, not 8"
    return max(values) * 1000


async def follow(signal, changes):
    while True:
        await signal.value_change
        changes.append((now_ps(), level(signal)))


async def edge_at(dut, time_ps):
    """Toggle sample_clk at time_ps; returns the sampled stage and D as they are at the edge."""
    await Timer(time_ps - now_ps(), unit="ps")
    stage = stage_values(dut.block.ring.value)[SAMPLED]
    data = level(dut.block.sample_d)
    dut.sample_clk.value = 1 - int(dut.sample_clk.value)
    return stage, data


async def read_before(dut, time_ps):
    await Timer(time_ps - READ_BEFORE_PS - now_ps(), unit="ps")
    return level(dut.random_bit)


def steady_intervals(changes, periods):
    """(period, first rise, first fall) of D from its last changes; D must repeat exactly."""
    rises = [time for time, value in changes if value == "1"][-periods - 1:]
    falls = [time for time, value in changes if value == "0"][-periods - 1:]
    assert len(rises) > periods and len(falls) > periods, f"D made {len(rises)} rises and {len(falls)} falls"
    steps = {later - earlier for times in (rises, falls) for earlier, later in zip(times, times[1:])}
    assert max(steps) - min(steps) <= 1, f"the ring does not repeat: D periods from {min(steps)} to {max(steps)} ps"
    period = max(steps)
    rise = rises[0]
    fall = next(time for time in falls if time > rise)
    return period, rise, fall


@cocotb.test()
async def sampler(dut):
    log = dut._log
    for port, levels in DRIVE.items():
        getattr(dut, port).value = levels[0]

    # clock the sampler in reset, where D is steady
    log.info("sample_clk makes %d edges while the ring is in reset", RESET_EDGES)
    spacing = RESET_NS * 1000 // (RESET_EDGES + 1)
    for count in range(RESET_EDGES):
        stage, _ = await edge_at(dut, (count + 1) * spacing)
        bit = await read_before(dut, (count + 2) * spacing)
        assert stage == "1", f"ring[{SAMPLED}] = {stage} in reset"
        assert bit == "0", f"random_bit = {bit} after edge {count} in reset, where ring[{SAMPLED}] was {stage}"
    log.info("random_bit = 0 in reset, the inverse of ring[%d]", SAMPLED)

    # release the ring and watch D and random_bit
    for port, levels in DRIVE.items():
        if port != "sample_clk":
            getattr(dut, port).value = levels[1]
    released = now_ps()
    bits, data = [(released, level(dut.random_bit))], []
    cocotb.start_soon(follow(dut.random_bit, bits))
    cocotb.start_soon(follow(dut.block.sample_d, data))
    log.info("ring released at %.3f ns, sample_clk held for %d ns", released / 1000, SETTLE_NS)
    await Timer(SETTLE_NS, unit="ns")

    # time D, which must repeat exactly without back-annotated delays
    period, rise, fall = steady_intervals(data, TIMED_PERIODS)
    high, low = fall - rise, period - (fall - rise)
    widest = widest_window_ps()
    log.info("D repeats every %d ps, high for %d ps and low for %d ps", period, high, low)
    assert min(high, low) / 2 > widest, (f"D holds a level for {min(high, low)} ps, too short for edges at mid-level "
                                         f"to clear the model's widest window of {widest:.0f} ps")

    # place each edge in the middle of a level chosen at random
    choose = random.Random(SEED)
    middles = {"1": rise + high // 2, "0": fall + low // 2}
    times, wanted, start = [], [], now_ps() + SPACING_PS
    for _ in range(SAMPLES + 1):
        want = choose.choice("01")
        periods = max(0, -(-(start - middles[want]) // period))
        times.append(middles[want] + periods * period)
        wanted.append(want)
        start = times[-1] + SPACING_PS
    log.info("%d edges from %.3f ns to %.3f ns", SAMPLES, times[0] / 1000, times[-1] / 1000)

    # sample and read each bit before the next edge
    faults, seen = [], set()
    for count in range(SAMPLES):
        stage, level_d = await edge_at(dut, times[count])
        bit = await read_before(dut, times[count + 1])
        expected = {"0": "1", "1": "0"}.get(stage, "?")
        rising = dut.sample_clk.value == 1
        if level_d != wanted[count]:
            faults.append(f"D = {level_d} at edge {count}, where the ring's timing put {wanted[count]}")
        if bit != expected:
            faults.append(f"edge {count} ({'rising' if rising else 'falling'} at {times[count] / 1000:.3f} ns): "
                          f"random_bit = {bit}, ring[{SAMPLED}] was {stage}")
        seen.add((rising, bit))
        if count % 12 == 11:
            log.info("%d edges sampled, %d faults", count + 1, len(faults))
    await edge_at(dut, times[SAMPLES])

    # judge the run
    unknown = [(time, value) for time, value in bits if value not in "01"]
    faults += [f"random_bit = {value} at {time / 1000:.3f} ns" for time, value in unknown[:5]]
    assert not faults, "sampler wrong: " + "; ".join(faults[:8])
    assert len(seen) == 4, f"the edges gave only {sorted(seen)} of rising and falling edges with 0 and 1"
    log.info("random_bit took the inverse of ring[%d] at all %d edges, and was never unknown after release",
             SAMPLED, SAMPLES)
