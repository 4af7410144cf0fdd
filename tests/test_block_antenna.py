# Antenna check of the routed block
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "antenna"
ROUTED_DEF = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "fr_trng" / "base" / "6_final.def"
TIME_LIMIT_S = 120


@pytest.fixture(scope="module")
def routed_def():
    if not ROUTED_DEF.is_file():
        pytest.fail(f"{ROUTED_DEF.relative_to(ROOT)} is missing; run 'make block' first")
    return ROUTED_DEF


def library_lefs(replaced=None):
    """The library's LEF files, with any copy in 'replaced' standing in for its original."""
    lefs = sorted((ROOT / "lef").glob("fr_*.lef"))
    if not lefs:
        pytest.fail("no fr_*.lef in lef/")
    replaced = replaced or {}
    return [replaced.get(lef.name, lef) for lef in lefs]


def run_check(folder, design, lefs=None):
    """Run the block Makefile's antenna-check step on a DEF; returns (exit code, output)."""
    for tool in ("make", "openroad"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    lefs = lefs or library_lefs()
    print(f"checking the antennas of {design.name} with {', '.join(lef.name for lef in lefs)}")
    command = ["make", "--no-print-directory", "-C", str(ROOT / "block"), "antenna-check",
               f"ANTENNA_DEF={design}", f"ANTENNA_REPORT={folder / 'antenna.rpt'}",
               "LEF=" + " ".join(str(lef) for lef in lefs)]
    # run apart from any make that started the tests, whose variables would reach this one
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S, env=environment)
    except subprocess.TimeoutExpired:
        pytest.fail(f"the antenna check took more than {TIME_LIMIT_S} s")
    output = run.stdout + run.stderr
    verdicts = re.findall(r"^antenna check: (?:PASS|FAIL).*$", output, re.M)
    print(f"exit code {run.returncode}: {verdicts[-1] if verdicts else 'no verdict'}")
    return run.returncode, output


def violations(output):
    counts = {}
    for kind in ("net", "pin"):
        found = re.search(rf"Found (\d+) {kind} violations", output)
        assert found, f"no count of {kind} violations in:\n{output}"
        counts[kind] = int(found.group(1))
    return counts


def net_statement(text, net):
    found = re.search(rf"^    - {re.escape(net)} \(.*?;\n", text, re.M | re.S)
    if not found:
        pytest.fail(f"no net {net} in the routed DEF")
    return found


def test_routed_block_passes(tmp_path, routed_def):
    code, output = run_check(tmp_path, routed_def)
    assert code == 0, output
    assert violations(output) == {"net": 0, "pin": 0}
    assert "antenna check: PASS" in output


def test_smaller_gate_area_fails(tmp_path, routed_def):
    # apply the planted patch to a copy of its LEF
    if not shutil.which("patch"):
        pytest.fail("patch is not on PATH")
    patch = CASES / "small_gate_area.patch"
    target = re.search(r"^--- (\S+)", patch.read_text(), re.M)
    assert target, f"{patch.name} names no file"
    original = ROOT / target.group(1)
    copy = tmp_path / original.name
    print(f"applying {patch.name} to a copy of {original.name}")
    result = subprocess.run(["patch", "--fuzz=0", "--no-backup-if-mismatch", "-o", str(copy),
                             str(original), str(patch)], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{patch.name} no longer applies to {original.name}:\n{result.stdout}{result.stderr}")

    code, output = run_check(tmp_path, routed_def, library_lefs({original.name: copy}))
    assert code != 0, output
    assert violations(output)["net"] > 0
    assert re.search(r"^Net: in_req$", output, re.M), output
    assert "fifo_0/F (fr_strsr_1)" in output
    assert "antenna check: FAIL" in output


def test_long_wire_fails(tmp_path, routed_def):
    # Plant a deliberate test bug, a serpentine of Metal1 that starts on the Via1 over
    # fifo_0/F, in a copy of the routed DEF. Its 12 rows of about 98 um hold about 190 um2,
    # which breaks the limit of 200 on in_req for any gate area below 0.9 um2.
    text = routed_def.read_text()
    units = int(re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M).group(1))
    statement = net_statement(text, "in_req")
    vias = re.findall(r"NEW Metal1 \( (\d+) (\d+) \) Via1_\w+", statement.group(0))
    if len(vias) != 1:
        pytest.fail(f"in_req has {len(vias)} Via1 from Metal1, not exactly one on fifo_0/F")
    x, y = (int(value) for value in vias[0])
    left, pitch = 21 * units, int(0.84 * units)
    points = [f"( {x} {y} )"]
    for row in range(12):
        points.append(f"( {left if row % 2 == 0 else x} * )")
        if row < 11:
            points.append(f"( * {y + (row + 1) * pitch} )")
    wire = "\n      NEW Metal1 " + " ".join(points)
    body = statement.group(0)
    planted = body[:body.rindex(" ;")] + wire + " ;\n"
    design = tmp_path / "long_wire.def"
    design.write_text(text[:statement.start()] + planted + text[statement.end():])
    print(f"planted {len(points)} points of Metal1 on in_req from ({x / units} {y / units}) um")

    code, output = run_check(tmp_path, design)
    assert code != 0, output
    assert violations(output)["net"] > 0
    assert re.search(r"^Net: in_req$", output, re.M), output
    assert "antenna check: FAIL" in output


def test_missing_antenna_data_fails(tmp_path, routed_def):
    # strip the antenna statements from a copy of one LEF
    original = ROOT / "lef" / "fr_strs_1.lef"
    copy = tmp_path / original.name
    kept = [line for line in original.read_text().splitlines(keepends=True) if "ANTENNA" not in line]
    copy.write_text("".join(kept))
    print(f"stripped the antenna statements from a copy of {original.name}")

    code, output = run_check(tmp_path, routed_def, library_lefs({original.name: copy}))
    assert code != 0, output
    assert re.search(r"FAIL: \d+ of \d+ input pins .* have no antenna model: .*fr_strs_1/F, fr_strs_1/R", output), output
    assert "Found" not in output


def test_diffusion_only_input_needs_its_diffusion_area(tmp_path, routed_def):
    # D of fr_detff_1 reaches only transmission-gate diffusion, so it has no gate area
    code, output = run_check(tmp_path, routed_def)
    assert code == 0, output
    assert re.search(r"input pins reach only diffusion: .*fr_detff_1/D", output), output

    # drop D's diffusion area from a copy of the LEF
    original = ROOT / "lef" / "fr_detff_1.lef"
    copy = tmp_path / original.name
    text = original.read_text()
    stripped = re.sub(r"(  PIN D\n(?:.*\n)*?)    ANTENNADIFFAREA .*\n", r"\1", text, count=1)
    assert stripped != text, "fr_detff_1.lef gives D no ANTENNADIFFAREA"
    copy.write_text(stripped)
    print(f"removed the diffusion area of D from a copy of {original.name}")

    code, output = run_check(tmp_path, routed_def, library_lefs({original.name: copy}))
    assert code != 0, output
    assert re.search(r"FAIL: 1 of \d+ input pins .* have no antenna model: fr_detff_1/D$", output, re.M), output


def test_missing_def_fails(tmp_path):
    code, output = run_check(tmp_path, tmp_path / "missing.def")
    assert code != 0, output
    assert f"FAIL: no DEF file {tmp_path / 'missing.def'}" in output


def test_garbled_def_fails(tmp_path, routed_def):
    # cut a copy off in the middle of its nets
    text = routed_def.read_text()
    cut = text.index("\nNETS ") + (text.index("\nEND NETS") - text.index("\nNETS ")) // 2
    design = tmp_path / "garbled.def"
    design.write_text(text[:cut])
    code, output = run_check(tmp_path, design)
    assert code != 0, output
    assert f"FAIL: cannot read {design}" in output
    assert "Found" not in output


def test_unrouted_def_fails(tmp_path, routed_def):
    # keep every net of a copy but drop its wires
    text = routed_def.read_text()
    start, end = text.index("\nNETS "), text.index("\nEND NETS") + 1
    nets = re.sub(r"\n\s+\+ ROUTED .*?(?= ;\n)|\n\s+NEW .*?(?= ;\n)", "", text[start:end], flags=re.S)
    design = tmp_path / "unrouted.def"
    design.write_text(text[:start] + nets + text[end:])
    assert "ROUTED" not in nets
    code, output = run_check(tmp_path, design)
    assert code != 0, output
    assert "FAIL: fr_trng has nets without routing" in output
    assert "Found" not in output


def test_dropped_net_fails(tmp_path, routed_def):
    # leave one net out of a copy, with the count of nets kept right
    text = routed_def.read_text()
    statement = net_statement(text, "fifo_ack[1]")
    count = int(re.search(r"^NETS (\d+) ;", text, re.M).group(1))
    text = text[:statement.start()] + text[statement.end():]
    design = tmp_path / "dropped_net.def"
    design.write_text(text.replace(f"\nNETS {count} ;", f"\nNETS {count - 1} ;"))
    code, output = run_check(tmp_path, design)
    assert code != 0, output
    assert "FAIL: 1 input pins are on no net: fifo_0/R" in output
    assert "Found" not in output


def test_missing_lef_fails(tmp_path, routed_def):
    lefs = library_lefs({"fr_c2_1.lef": tmp_path / "fr_c2_1.lef"})
    code, output = run_check(tmp_path, routed_def, lefs)
    assert code != 0, output
    assert f"FAIL: no LEF file {tmp_path / 'fr_c2_1.lef'}" in output
