# Sampler of fr_trng in Icarus
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest
from cocotb_tools.runner import get_runner

from fickle_ring.resetstate import drive_faults, input_ports

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "block" / "fr_trng" / "fr_trng.v"
KIT_MODELS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog" / "sg13g2_stdcell.v"
CASES = Path(__file__).resolve().parent / "cases" / "sampler"
TIME_LIMIT_S = 300


def run_bench(netlist, folder, monkeypatch):
    """Simulate the netlist under the sampler bench; returns (status, message)."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / KIT_MODELS
    models = sorted((ROOT / "verilog").glob("fr_*.v"))
    if not kit.is_file() or not models:
        pytest.fail(f"missing models: {kit} or verilog/fr_*.v")

    # refuse an input that the bench would leave floating
    print(f"reading the ports of {netlist.name}")
    faults = drive_faults(input_ports(netlist))
    assert not faults, "; ".join(faults)

    # compile with the models' specify delays and no SDF
    print(f"compiling {netlist.name} with {len(models)} fr_ models and the kit's models, iverilog -gspecify")
    runner = get_runner("icarus")
    log = folder / "build.log"
    try:
        runner.build(sources=[netlist, *models, kit], hdl_toplevel="fr_trng", build_args=["-gspecify"],
                     build_dir=folder / "build", timescale=("1ns", "1ps"), always=True, log_file=log)
    except RuntimeError as error:
        pytest.fail(f"iverilog failed: {error}\n{log.read_text()[-3000:]}")
    messages = [line for line in log.read_text().splitlines()
                if re.search(r"warning|error|sorry", line, re.I) and not line.startswith(str(kit))]
    if messages:
        pytest.fail("iverilog warned on the design:\n" + "\n".join(messages[:20]))

    # simulate under a time limit
    monkeypatch.setenv("SIM_CMD_PREFIX", f"timeout {TIME_LIMIT_S}")
    results = folder / "results.xml"
    print("simulating")
    try:
        runner.test(test_module="sampler_bench", hdl_toplevel="fr_trng", build_dir=folder / "build",
                    test_dir=folder, results_xml=str(results), seed=1)
    except SystemExit as stop:
        print(f"the simulation stopped with code {stop.code}")

    # read the verdict
    if not results.is_file():
        pytest.fail("the simulation left no results")
    cases = list(ElementTree.parse(results).getroot().iter("testcase"))
    assert [case.get("name") for case in cases] == ["sampler"]
    for kind in ("failure", "error", "skipped"):
        element = cases[0].find(kind)
        if element is not None:
            print(f"verdict: {kind}, {element.get('message', '')}")
            return kind, element.get("message", "")
    print("verdict: pass")
    return "pass", ""


def test_block_netlist(tmp_path, monkeypatch):
    status, message = run_bench(NETLIST, tmp_path, monkeypatch)
    assert status == "pass", message


@pytest.mark.parametrize("case, reason", [
    ("true_stage", "random_bit = 1 after edge 0 in reset, where ring[8] was 1"),
    ("bypass", "sampler wrong: edge"),
])
def test_broken_sampler_fails(tmp_path, monkeypatch, case, reason):
    if not shutil.which("patch"):
        pytest.fail("patch is not on PATH")
    netlist = tmp_path / f"{case}.v"
    patch = CASES / f"block_{case}.patch"
    result = subprocess.run(["patch", "--fuzz=0", "--no-backup-if-mismatch", "-o", str(netlist), str(NETLIST),
                             str(patch)], capture_output=True, text=True)
    assert result.returncode == 0, f"{patch.name} no longer applies:\n{result.stdout}{result.stderr}"
    status, message = run_bench(netlist, tmp_path, monkeypatch)
    assert status == "failure" and reason in message, message
