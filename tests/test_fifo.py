# FIFO testbench on a behavioural FIFO
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest
from cocotb_tools.runner import get_runner

CASES = Path(__file__).resolve().parent / "cases" / "fifo"
TIME_LIMIT_S = 300


def model(tmp_path, case=None):
    """The behavioural FIFO, or a copy with a test case's patch applied."""
    if case is None:
        return CASES / "model.v"
    if not shutil.which("patch"):
        pytest.fail("patch is not on PATH")
    copy = tmp_path / f"{case}.v"
    result = subprocess.run(["patch", "--fuzz=0", "--no-backup-if-mismatch", "-o", str(copy),
                             str(CASES / "model.v"), str(CASES / f"{case}.patch")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{case}.patch no longer applies:\n{result.stdout}{result.stderr}")
    return copy


def run_bench(sources, toplevel, folder, monkeypatch, build_args=(), environment=None):
    """Simulate the FIFO testbench; return its status and message."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    print(f"compiling {', '.join(Path(source).name for source in sources)}")
    runner = get_runner("icarus")
    log = folder / "build.log"
    try:
        runner.build(sources=list(sources), hdl_toplevel=toplevel, build_args=list(build_args),
                     build_dir=folder / "build", timescale=("1ns", "1ps"), always=True, log_file=log)
    except RuntimeError as error:
        pytest.fail(f"iverilog failed: {error}\n{log.read_text()[-3000:]}")

    # run with a time limit and the bench's settings
    monkeypatch.setenv("SIM_CMD_PREFIX", f"timeout {TIME_LIMIT_S}")
    for name, value in (environment or {}).items():
        monkeypatch.setenv(name, str(value))
    results = folder / "results.xml"
    print("simulating")
    try:
        runner.test(test_module="fifo_bench", hdl_toplevel=toplevel, build_dir=folder / "build",
                    test_dir=Path(__file__).resolve().parent, results_xml=str(results), seed=1)
    except SystemExit as stop:
        print(f"the simulation stopped with code {stop.code}")
    if not results.is_file():
        pytest.fail("the simulation left no results")
    cases = list(ElementTree.parse(results).getroot().iter("testcase"))
    if [case.get("name") for case in cases] != ["fifo_words"]:
        pytest.fail(f"unexpected test cases {[case.get('name') for case in cases]}")
    for kind in ("failure", "error", "skipped"):
        element = cases[0].find(kind)
        if element is not None:
            print(f"verdict: {kind}: {element.get('message', '')}")
            return kind, element.get("message", "")
    print("verdict: pass")
    return "pass", ""


def test_model_passes(tmp_path, monkeypatch):
    status, message = run_bench([model(tmp_path)], "fifo_model", tmp_path, monkeypatch)
    assert status == "pass", message


@pytest.mark.parametrize("seed", [2, 3])
def test_model_passes_other_seeds(tmp_path, monkeypatch, seed):
    status, message = run_bench([model(tmp_path)], "fifo_model", tmp_path, monkeypatch,
                                environment={"FIFO_SEED": seed})
    assert status == "pass", message


@pytest.mark.parametrize("case, reason", [
    ("lost_word", "out_req moved to 1 before the last word was acknowledged"),
    ("no_reset", "out_req is not low at the end of reset"),
    ("late_data", "is 0000 (expected 0011)"),
])
def test_broken_model_fails(tmp_path, monkeypatch, case, reason):
    status, message = run_bench([model(tmp_path, case)], "fifo_model", tmp_path, monkeypatch)
    assert status == "failure", message
    assert reason in message, message


def test_even_reset_count_is_refused(tmp_path, monkeypatch):
    # The reset must come after an odd number of words, with every handshake wire high.
    status, message = run_bench([model(tmp_path)], "fifo_model", tmp_path, monkeypatch,
                                environment={"FIFO_RESET_AFTER": 10})
    assert status == "failure", message
    assert "odd number of words" in message, message
