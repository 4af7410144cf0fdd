# Reset-state testbench of fr_trng
import cocotb
from cocotb.handle import Force, Release
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from fickle_ring.resetstate import (DRIVE, MIN_TOGGLES, RESET_NS, RUN_NS, SETTLE_NS, STAGES,
                                    STALL_NS, Watch, reset_faults, restart_faults, stage_values)

REPORTS = 4


def drive(dut, phase):
    for port, levels in DRIVE.items():
        getattr(dut, port).value = levels[phase]


def ring_values(dut):
    return stage_values(dut.ring.value)


async def follow(dut, watch):
    while True:
        await dut.ring.value_change
        watch.record(ring_values(dut), get_sim_time("ns"))


@cocotb.test()
async def reset_state(dut):
    log = dut._log

    # hold the ring in reset
    drive(dut, 0)
    log.info("inputs in reset: %s", ", ".join(f"{port} = {levels[0]}" for port, levels in DRIVE.items()))
    await Timer(SETTLE_NS, unit="ns")

    # check the pattern after settling
    values = ring_values(dut)
    log.info("ring[0:15] after %d ns in reset: %s", SETTLE_NS, values)
    faults = reset_faults(values)
    assert not faults, "ring wrong in reset: " + ", ".join(faults)

    # require the pattern to hold until release
    held = Watch(values, get_sim_time("ns"))
    follower = cocotb.start_soon(follow(dut, held))
    await Timer(RESET_NS - SETTLE_NS, unit="ns")
    follower.cancel()
    moved = sorted({stage for stage, count in enumerate(held.toggles) if count} | set(held.unknown))
    assert not moved, "ring moved in reset: " + ", ".join(f"ring[{stage}]" for stage in moved)
    log.info("ring held its pattern until %d ns", RESET_NS)

    # release and follow every change
    drive(dut, 1)
    log.info("ring_reset_b released at %d ns, running for %d ns", RESET_NS, RUN_NS)
    running = Watch(ring_values(dut), get_sim_time("ns"))
    follower = cocotb.start_soon(follow(dut, running))
    for step in range(REPORTS):
        await Timer(RUN_NS / REPORTS, unit="ns")
        log.info("%.1f ns after release: toggles per stage %d to %d, %d stages seen unknown",
                 (step + 1) * RUN_NS / REPORTS, min(running.toggles), max(running.toggles),
                 len(running.unknown))
    follower.cancel()

    # judge the free run
    faults = running.faults(MIN_TOGGLES)
    log.info("checking the order of %d stage firings", len(running.changes))
    faults += running.order_faults()
    assert not faults, "ring wrong after release: " + ", ".join(faults)
    log.info("every stage known, toggling at least %d times and in ring order: %s", MIN_TOGGLES,
             " ".join(str(count) for count in running.toggles))

    # find the stage outputs
    outputs = []
    for stage in range(STAGES):
        instance = getattr(dut, f"ring_{stage}", None)
        assert instance is not None, f"fr_trng has no instance ring_{stage} to stall"
        outputs.append(instance.Q)

    # stall each stage in turn
    # With equal model delays the stages fire in lockstep, and a ring that skips a stage
    # still fires in a legal order. Holding one output makes that stage slow, so a neighbour
    # that does not wait on it fires out of turn or the ring locks up.
    log.info("holding each stage for %d ns in turn, then running for %d ns", STALL_NS, STALL_NS)
    follower = cocotb.start_soon(follow(dut, running))
    stuck = []
    for stage, output in enumerate(outputs):
        held = running.toggles[stage]
        output.value = Force(output.value)
        await Timer(STALL_NS, unit="ns")
        output.value = Release()
        assert running.toggles[stage] == held, f"ring[{stage}] changed while held"

        # require a restart after every hold
        before = list(running.toggles)
        await Timer(STALL_NS, unit="ns")
        fired = [after - earlier for after, earlier in zip(running.toggles, before)]
        log.info("ring[%d] held and let go, then every stage fired %d to %d times",
                 stage, min(fired), max(fired))
        stuck = restart_faults(fired, stage)
        if stuck:
            break
    follower.cancel()

    # judge the order with stalls
    # Stalls leave the stages' counts uneven, so only the order and the restarts are judged.
    faults = running.unknown_faults() + running.order_faults(spread=None) + stuck
    assert not faults, "ring wrong with one stage held: " + ", ".join(faults)
    log.info("every stage known, restarting and in ring order through %d firings", len(running.changes))
