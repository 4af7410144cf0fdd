# Icarus timing checks
import shutil
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).resolve().parent / "cases" / "icarus" / "timing_check.v"


def test_icarus_ignores_setup_and_hold(tmp_path):
    # the fr_detff_1 model must check setup and hold procedurally, because of this
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    print("compiling a setup violation with iverilog -gspecify")
    build = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(CASE)],
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stderr
    assert "Timing checks are not supported" in build.stderr
    run = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    assert "Q=1" in run.stdout
    assert "notifier toggled" not in run.stdout
