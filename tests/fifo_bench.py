# Randomised FIFO testbench of fr_trng
import os
import random

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Edge, Timer

WORDS = int(os.environ.get("FIFO_WORDS", "40"))
RESET_AFTER = int(os.environ.get("FIFO_RESET_AFTER", "11"))
RESET_NS = float(os.environ.get("FIFO_RESET_NS", "5"))
SEED = int(os.environ.get("FIFO_SEED", "1"))
WAIT_NS = (0.0, 3.0)
SETUP_NS = 0.2
TIMEOUT_NS = 200.0
HANDSHAKE_PORTS = ("in_req", "out_ack", "fifo_reset_b")


def level(signal):
    """The level of a one-bit signal, or None while it is unknown."""
    value = signal.value
    return int(value) if value.is_resolvable else None


def word(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


class Handshake:
    """Watches in_ack and out_req for edges that no handshake or reset explains."""

    def __init__(self, dut):
        self.dut = dut
        self.faults = []
        self.in_req = 0
        self.out_ack = 0
        self.in_ack = 0
        self.out_req = 0
        self.resetting = False

    def note(self, text):
        self.faults.append(f"{get_sim_time('ns'):.2f} ns: {text}")

    async def watch_in_ack(self):
        while True:
            await Edge(self.dut.in_ack)
            new = level(self.dut.in_ack)
            if new is None:
                self.note("in_ack is unknown")
            elif self.resetting:
                if new != 0:
                    self.note("in_ack rose during reset")
            elif new == self.in_ack or self.in_ack == self.in_req:
                self.note(f"in_ack moved to {new} with no request outstanding")
            self.in_ack = new

    async def watch_out_req(self):
        while True:
            await Edge(self.dut.out_req)
            new = level(self.dut.out_req)
            if new is None:
                self.note("out_req is unknown")
            elif self.resetting:
                if new != 0:
                    self.note("out_req rose during reset")
            elif new == self.out_req or self.out_req != self.out_ack:
                self.note(f"out_req moved to {new} before the last word was acknowledged")
            self.out_req = new


def pause(generator):
    """A random wait in whole picoseconds."""
    return round(generator.uniform(*WAIT_NS) * 1000)


def ps(nanoseconds):
    return round(nanoseconds * 1000)


async def wait_for(handshake, condition, what):
    """Poll a condition every 0.1 ns; note a time-out and return False after TIMEOUT_NS."""
    start = get_sim_time("ns")
    while not condition():
        if get_sim_time("ns") - start > TIMEOUT_NS:
            handshake.note(f"no {what} within {TIMEOUT_NS:g} ns")
            return False
        await Timer(100, unit="ps")
    return True


async def produce(dut, handshake, words, generator):
    for value in words:
        await Timer(pause(generator), unit="ps")
        dut.in_data.value = value
        await Timer(ps(SETUP_NS), unit="ps")
        handshake.in_req ^= 1
        dut.in_req.value = handshake.in_req
        if not await wait_for(handshake, lambda: handshake.in_ack == handshake.in_req, "in_ack"):
            return


async def consume(dut, handshake, count, received, generator):
    for _ in range(count):
        if not await wait_for(handshake, lambda: handshake.out_req != handshake.out_ack, "out_req"):
            return
        await Timer(pause(generator), unit="ps")
        received.append(word(dut.out_data))
        handshake.out_ack ^= 1
        dut.out_ack.value = handshake.out_ack


async def reset(dut, handshake, width_ns):
    """Reset the FIFO with its producer and consumer, as the block's reset rule asks."""
    handshake.resetting = True
    dut.fifo_reset_b.value = 0
    await Timer(500, unit="ps")
    handshake.in_req = 0
    handshake.out_ack = 0
    dut.in_req.value = 0
    dut.out_ack.value = 0
    await Timer(ps(width_ns) - 500, unit="ps")
    for name in ("in_ack", "out_req"):
        if level(getattr(dut, name)) != 0:
            handshake.note(f"{name} is not low at the end of reset")
    dut.fifo_reset_b.value = 1
    await Timer(1, unit="ns")
    handshake.in_ack = level(dut.in_ack)
    handshake.out_req = level(dut.out_req)
    handshake.resetting = False


def compare(sent, received):
    """Words lost, repeated or changed, as lines."""
    faults = []
    if len(received) != len(sent):
        faults.append(f"{len(received)} words arrived of {len(sent)} sent")
    for index, (expected, got) in enumerate(zip(sent, received)):
        if got is None:
            faults.append(f"word {index} is unknown (expected {expected:04b})")
        elif got != expected:
            faults.append(f"word {index} is {got:04b} (expected {expected:04b})")
    return faults


@cocotb.test()
async def fifo_words(dut):
    log = dut._log
    assert RESET_AFTER % 2 == 1 and 0 < RESET_AFTER < WORDS, \
        f"the reset must follow an odd number of words, not {RESET_AFTER} of {WORDS}"
    generator = random.Random(SEED)
    words = [generator.randrange(16) for _ in range(WORDS)]
    first, second = words[:RESET_AFTER], words[RESET_AFTER:]
    handshake = Handshake(dut)

    # hold every input that the FIFO does not use
    for name in os.environ.get("FIFO_HOLD_LOW", "").split():
        getattr(dut, name).value = 0

    # start in reset
    dut.in_data.value = 0
    dut.in_req.value = 0
    dut.out_ack.value = 0
    handshake.resetting = True
    dut.fifo_reset_b.value = 0
    await Timer(ps(RESET_NS), unit="ps")
    dut.fifo_reset_b.value = 1
    await Timer(1, unit="ns")
    handshake.resetting = False
    cocotb.start_soon(handshake.watch_in_ack())
    cocotb.start_soon(handshake.watch_out_req())
    log.info("seed %d: %d words, reset after %d, reset width %g ns", SEED, WORDS, RESET_AFTER, RESET_NS)

    # send the first words, an odd count, and wait for all of them
    received = []
    producer = cocotb.start_soon(produce(dut, handshake, first, generator))
    await consume(dut, handshake, len(first), received, generator)
    await producer
    log.info("%d words through, in_req = %d, out_ack = %d", len(received), handshake.in_req,
             handshake.out_ack)

    # reset with every handshake wire high, then send the rest
    await reset(dut, handshake, RESET_NS)
    log.info("reset for %g ns at %.1f ns", RESET_NS, get_sim_time("ns"))
    producer = cocotb.start_soon(produce(dut, handshake, second, generator))
    await consume(dut, handshake, len(second), received, generator)
    await producer
    await Timer(10, unit="ns")

    faults = handshake.faults + compare(words, received)
    log.info("%d words sent, %d received, %d faults", len(words), len(received), len(faults))
    assert not faults, "FIFO wrong: " + "; ".join(faults[:6])
