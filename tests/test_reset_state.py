# Reset state of the custom ring
import os
import re
import shutil
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest
from cocotb_tools.runner import get_runner

from fickle_ring.resetstate import ResetStateError, drive_faults, input_ports

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "block" / "fr_trng" / "fr_trng.v"
KIT_MODELS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog" / "sg13g2_stdcell.v"
TIME_LIMIT_S = 300


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / KIT_MODELS
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def run_bench(netlist, folder, monkeypatch):
    """Simulate the netlist under the reset-state bench; return {test: (status, message)}."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")

    # refuse a block with an input that the bench would leave floating
    print(f"reading the ports of {netlist.name}")
    faults = drive_faults(input_ports(netlist))
    if faults:
        raise ResetStateError("; ".join(faults))

    # compile with the specify delays, which are the rings' only delays
    models = sorted((ROOT / "verilog").glob("fr_*.v"))
    if not models:
        pytest.fail("no fr_*.v model in verilog/")
    kit = kit_models()
    print(f"compiling {netlist.name} with {len(models)} fr_ models and the kit's models, iverilog -gspecify")
    runner = get_runner("icarus")
    log = folder / "build.log"
    try:
        runner.build(sources=[netlist, *models, kit], hdl_toplevel="fr_trng", build_args=["-gspecify"],
                     build_dir=folder / "build", timescale=("1ns", "1ps"), always=True, log_file=log)
    except RuntimeError as error:
        pytest.fail(f"iverilog failed: {error}\n{log.read_text()[-3000:]}")

    # The kit's models draw warnings for their timing checks and edge paths, which Icarus
    # drops. A message on any other file fails.
    messages = [line for line in log.read_text().splitlines()
                if re.search(r"warning|error|sorry", line, re.I) and not line.startswith(str(kit))]
    if messages:
        pytest.fail("iverilog warned on the design:\n" + "\n".join(messages[:20]))

    # Stop a simulation that hangs, for example in a zero-delay loop, which never reaches
    # the bench's next timer.
    monkeypatch.setenv("SIM_CMD_PREFIX", f"timeout {TIME_LIMIT_S}")

    # Rewrite the asserts of the bench alone. By default cocotb rewrites every module it
    # imports, without a bytecode cache, and the order check's import of sympy then takes 6 s.
    monkeypatch.setenv("COCOTB_REWRITE_ASSERTION_FILES", "reset_state_bench.py")

    # simulate
    results = folder / "results.xml"
    print("simulating")
    try:
        runner.test(test_module="reset_state_bench", hdl_toplevel="fr_trng", build_dir=folder / "build",
                    test_dir=folder, results_xml=str(results), seed=1)
    except SystemExit as stop:
        print(f"the simulation stopped with code {stop.code}")

    # read the verdicts
    if not results.is_file():
        pytest.fail("the simulation left no results")
    verdicts = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        status, message = "pass", ""
        for kind in ("failure", "error", "skipped"):
            element = case.find(kind)
            if element is not None:
                status, message = kind, element.get("message", "")
        verdicts[case.get("name")] = (status, message)
    print(f"verdicts: {verdicts}")
    return verdicts


def test_block_netlist(tmp_path, monkeypatch):
    verdicts = run_bench(NETLIST, tmp_path, monkeypatch)
    assert list(verdicts) == ["reset_state"], verdicts
    status, message = verdicts["reset_state"]
    assert status == "pass", message


@pytest.mark.parametrize("case, reason", [
    ("open_input", "ring[9] = x (expected 1)"),
    ("closed_wrong", "ring[0] made 0 of the 20 toggles needed"),
])
def test_broken_netlist_fails(tmp_path, monkeypatch, capfd, broken_block, case, reason):
    verdicts = run_bench(broken_block(case), tmp_path, monkeypatch)
    output = capfd.readouterr().out
    assert list(verdicts) == ["reset_state"], verdicts
    assert verdicts["reset_state"][0] == "failure", verdicts
    assert reason in verdicts["reset_state"][1] and reason in output


def test_undriven_input_fails(tmp_path, monkeypatch, broken_block):
    with pytest.raises(ResetStateError, match="input spare_enable is not in the drive table"):
        run_bench(broken_block("undriven_input"), tmp_path, monkeypatch)


# Both rings start from 1100 and run their free 20 ns in a legal order. Only the stalls
# show the missing link.
@pytest.mark.parametrize("case, reason", [
    ("skipped_stage", "every stage fired fewer than 2 times in the 2 ns after ring[1] was let go"),
    ("early_firing", "ahead of ring[3]"),
])
def test_out_of_order_ring_fails(tmp_path, monkeypatch, capfd, broken_block, case, reason):
    verdicts = run_bench(broken_block(case), tmp_path, monkeypatch)
    output = capfd.readouterr().out
    assert list(verdicts) == ["reset_state"], verdicts
    status, message = verdicts["reset_state"]
    assert status == "failure", verdicts
    assert message.startswith("ring wrong with one stage held: "), message
    assert reason in message and reason in output
