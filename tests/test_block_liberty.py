# Liberty check of the block's flow
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_REF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"

SCRIPT = """
read_lef {tech}
read_lef {stdcell}
{own_lefs}
read_liberty {kit_lib}
read_liberty {own_lib}
read_verilog {netlist}
link_design fr_trng
source {check}
check_library_cells fr_*
"""


def without_cell(text, cell):
    """The Liberty text with the group of 'cell' cut out."""
    start = re.search(rf"^\s*cell \({cell}\) {{", text, re.M)
    assert start, f"no cell {cell}"
    depth, at = 0, start.end() - 1
    while True:
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        at += 1
        if depth == 0:
            return text[:start.start()] + text[at:]


def run_check(tmp_path, liberty_text):
    if not shutil.which("openroad"):
        pytest.fail("openroad is not on PATH")
    kit = Path(os.environ["PDK_ROOT"]) / KIT_REF
    own_lib = tmp_path / "fickle_ring_tt.lib"
    own_lib.write_text(liberty_text)
    script = tmp_path / "check.tcl"
    script.write_text(SCRIPT.format(
        tech=kit / "lef" / "sg13g2_tech.lef", stdcell=kit / "lef" / "sg13g2_stdcell.lef",
        own_lefs="\n".join(f"read_lef {lef}" for lef in sorted((ROOT / "lef").glob("fr_*.lef"))),
        kit_lib=kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib", own_lib=own_lib,
        netlist=ROOT / "block" / "fr_trng" / "fr_trng.v", check=ROOT / "block" / "liberty_check.tcl"))
    print(f"running the block's Liberty check on {own_lib.name}")
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)


def test_every_instance_has_a_liberty_cell(tmp_path):
    run = run_check(tmp_path, (ROOT / "lib" / "fickle_ring_tt.lib").read_text())
    assert run.returncode == 0, run.stdout + run.stderr
    assert "liberty check: every one of" in run.stdout


def test_missing_cell_stops_the_flow(tmp_path):
    text = without_cell((ROOT / "lib" / "fickle_ring_tt.lib").read_text(), "fr_strs_1")
    run = run_check(tmp_path, text)
    assert run.returncode != 0
    assert re.search(r"Error: no Liberty cell for \d+ of \d+ fr_\* instances: .*\(fr_strs_1\)", run.stdout), run.stdout
    assert "(fr_c2_1)" not in run.stdout
