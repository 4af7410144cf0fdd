import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def template():
    from fickle_ring.template import load_template
    return load_template()


@pytest.fixture(scope="session")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return root


@pytest.fixture
def broken_block(tmp_path):
    """Write a copy of fr_trng's netlist with a test case's patch applied; returns its path."""
    import shutil
    import subprocess

    def apply(case, cases="reset_state"):
        if not shutil.which("patch"):
            pytest.fail("patch is not on PATH")
        patch = ROOT / "tests" / "cases" / cases / f"{case}.patch"
        netlist = tmp_path / f"{case}.v"
        result = subprocess.run(["patch", "--fuzz=0", "--no-backup-if-mismatch", "-o", str(netlist),
                                 str(ROOT / "block" / "fr_trng" / "fr_trng.v"), str(patch)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"{patch.name} no longer applies to fr_trng.v:\n{result.stdout}{result.stderr}")
        return netlist
    return apply
