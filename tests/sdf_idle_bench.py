# Idle testbench for runner checks
import cocotb
from cocotb.triggers import Timer


@cocotb.test()
async def idle(dut):
    await Timer(1, unit="ns")
    dut._log.info("idle for 1 ns")
