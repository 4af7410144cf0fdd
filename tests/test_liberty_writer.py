# Liberty writer tests for the clocked cell and the release windows
import copy
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from fickle_ring import arcreport, liberty, logic
from fickle_ring.characterise import CharacteriseError, kit_grid, CORNERS

CASES = Path(__file__).resolve().parent / "cases" / "constraints"
PLAUSIBLE = CASES / "plausible.json"
CELLS = ["fr_c2_1", "fr_c2r_1", "fr_detff_1"]


@pytest.fixture(scope="module")
def grids():
    return {corner: kit_grid(CORNERS[corner]) for corner in ("tt", "ss")}


def ramp(start, step, count=49):
    return [start + step * at for at in range(count)]


def cell_figures(cell_logic):
    """Figures of the characteriser's shape with made-up, smoothly growing numbers."""
    pins = {pin: {"capacitance": 3e-15, "rise_capacitance": 3.1e-15, "fall_capacitance": 2.9e-15,
                  "rise_power": ramp(1e-15, 1e-16, 7), "fall_power": ramp(2e-15, 1e-16, 7)}
            for pin in cell_logic.inputs}
    leakage = [{"when": cell_logic.when(vector, held), "power": 2e-10} for vector, held in cell_logic.states()]
    figures = {"pins": pins, "leakage": leakage, "cell_leakage": 2e-10}
    if isinstance(cell_logic, logic.Clocked):
        figures["kind"] = "clocked"
        figures["arcs"] = [{"pin": cell_logic.clock, "clock_edge": clock_edge, "edge": edge,
                            "delay": ramp(2e-10, 5e-12), "transition": ramp(5e-11, 6e-12),
                            "energy": ramp(1e-14, 1e-16), "charge": [2.5e-15]}
                           for clock_edge in ("rise", "fall") for edge in ("rise", "fall")]
        figures["energy"] = {"rise": ramp(1e-14, 1e-16), "fall": ramp(1.2e-14, 1e-16)}
    else:
        figures["arcs"] = [{"pin": arc.pin, "edge": "rise" if arc.edge else "fall", "sense": arc.sense,
                            "delay": ramp(1.5e-10, 5e-12), "transition": ramp(4e-11, 6e-12),
                            "energy": ramp(5e-15, 1e-16), "charge": [3e-15]} for arc in cell_logic.arcs()]
    return figures


@pytest.fixture
def inputs(tmp_path, grids):
    """Figures and LEF files of three cells; the constraints are plausible.json."""
    tables = logic.load()
    figures = tmp_path / "figures.json"
    figures.write_text(json.dumps({"grids": grids, "cells": {corner: {cell: cell_figures(tables[cell]) for cell in CELLS}
                                                             for corner in grids}}))
    lef = tmp_path / "lef"
    lef.mkdir()
    for cell, sites in (("fr_c2_1", 9), ("fr_c2r_1", 11), ("fr_detff_1", 15)):
        (lef / f"{cell}.lef").write_text(f"MACRO {cell}\n  SIZE {sites * 0.48:.2f} BY 3.78 ;\nEND {cell}\n")
    return figures, lef


def write(inputs, tmp_path, corner="tt", constraints=PLAUSIBLE):
    figures, lef = inputs
    out = tmp_path / f"fickle_ring_{corner}.lib"
    print(f"writing {out.name} with the constraints of {Path(constraints).name}")
    liberty.write(figures, corner, out, lef, constraints=constraints)
    return out


def broken(tmp_path, change):
    data = json.loads(PLAUSIBLE.read_text())
    change(data)
    path = tmp_path / "constraints.json"
    path.write_text(json.dumps(data))
    return path


# written library

def test_statetable_takes_d_at_both_edges(inputs, tmp_path):
    text = write(inputs, tmp_path).read_text()
    assert ('statetable ("CLK D", "IQ") {\n      table : "R L : - : L, \\\n               R H : - : H, \\\n'
            '               F L : - : L, \\\n               F H : - : H, \\\n               L - : - : N, \\\n'
            '               H - : - : N";') in text
    assert "clocked_on_also" not in text and " ff (" not in text


def test_constraints_come_from_the_bench(inputs, tmp_path):
    text = write(inputs, tmp_path, "ss").read_text()
    cell = text[text.index("cell (fr_detff_1)"):]
    block = cell[cell.index("timing_type : hold_falling;"):]
    assert block.index("rise_constraint (CONSTRAINT_4x4)") < block.index('"0.031, 0.068, 0.125, 0.209"')
    for kind in liberty.CONSTRAINT_KINDS:
        assert f"timing_type : {kind};" in cell
    assert cell.count("timing_type : rising_edge;") == 1 and cell.count("timing_type : falling_edge;") == 1


def test_release_windows_are_scalars(inputs, tmp_path):
    text = write(inputs, tmp_path).read_text()
    cell = text[text.index("cell (fr_c2r_1)"):text.index("cell (fr_detff_1)")]
    pin = cell[cell.index("pin (B)"):cell.index("pin (RESET_B)")]
    assert ('timing () {\n        related_pin : "RESET_B";\n        timing_type : non_seq_setup_rising;\n'
            '        fall_constraint (scalar) {\n          values ("0.052");') in pin
    assert "timing_type : non_seq_hold_rising;" in pin
    plain = text[text.index("cell (fr_c2_1)"):text.index("cell (fr_c2r_1)")]
    assert "non_seq" not in plain


def test_opensta_builds_every_arc(inputs, tmp_path):
    if not shutil.which("sta"):
        pytest.fail("sta is not on PATH")
    paths = [write(inputs, tmp_path, corner) for corner in ("tt", "ss")]
    print("reading both files in OpenSTA")
    text = arcreport.report(paths)
    print(text)
    assert text.count("OpenSTA builds every arc of this file.") == 2
    assert text.count("OpenSTA printed no warning while reading this file.") == 2
    assert "Arc sets that OpenSTA builds and the file does not hold" not in text


def test_yosys_reads_it(inputs, tmp_path):
    if not shutil.which("yosys"):
        pytest.fail("yosys is not on PATH")
    path = write(inputs, tmp_path)
    print("reading the file in Yosys")
    run = subprocess.run(["yosys", "-q", "-p", f'read_liberty -lib "{path}"'], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stderr
    assert "warning" not in (run.stdout + run.stderr).lower()


# constraint file faults

def test_missing_constraints_fail(inputs, tmp_path):
    with pytest.raises(CharacteriseError, match="not found; run 'make constraints'"):
        write(inputs, tmp_path, constraints=tmp_path / "none.json")


def test_garbled_file_fails(inputs, tmp_path):
    path = tmp_path / "constraints.json"
    path.write_text(PLAUSIBLE.read_text()[:500])
    with pytest.raises(CharacteriseError, match="not JSON"):
        write(inputs, tmp_path, constraints=path)


@pytest.mark.parametrize("change, reason", [
    (lambda data: data["fr_detff_1"]["ss"]["hold_falling"].pop("fall_constraint"),
     "fr_detff_1 ss hold_falling fall_constraint is missing"),
    (lambda data: data["fr_detff_1"].pop("ss"), "no constraints of fr_detff_1 at ss"),
    (lambda data: data["fr_detff_1"]["ss"]["setup_rising"]["rise_constraint"][2].__setitem__(1, "0.3l"),
     "setup_rising rise_constraint holds '0.3l', which is no number"),
    (lambda data: data["fr_detff_1"]["ss"]["setup_rising"]["rise_constraint"][0].__setitem__(0, None),
     "holds None, which is no number"),
    (lambda data: data["fr_detff_1"]["ss"]["hold_rising"]["rise_constraint"].pop(),
     "hold_rising rise_constraint is not 4 rows of 4"),
    (lambda data: data["fr_detff_1"]["ss"]["hold_rising"]["fall_constraint"][1].append(0.1),
     "hold_rising fall_constraint is not 4 rows of 4"),
    (lambda data: data.__setitem__("index_2", [0.0186, 0.5, 1.263, 2.5074]), "is not the kit's CONSTRAINT_4x4 index"),
    (lambda data: data.__setitem__("index_1", [0.0186, 0.51636, 1.263]), "index_1 is not a list of 4 numbers"),
    (lambda data: data["release"].pop("fr_c2r_1"), "no release windows of fr_c2r_1 at ss"),
    (lambda data: data["release"]["fr_c2r_1"]["ss"][0].__setitem__("pin", "RESET_B"), "pin 'RESET_B' is no data input"),
    (lambda data: data["release"]["fr_c2r_1"]["ss"][0].__setitem__("related_pin", "A"), "related_pin 'A' is no control"),
    (lambda data: data["release"]["fr_c2r_1"]["ss"][0].__setitem__("value", "fast"), "value 'fast' is no number"),
    (lambda data: data["release"]["fr_c2r_1"]["ss"][0].__setitem__("data_edge", "up"), "data_edge 'up' is not rise"),
    (lambda data: data["release"]["fr_c2r_1"]["ss"].pop(), "has no non_seq_hold_rising window"),
    (lambda data: data["release"]["fr_c2r_1"]["ss"].append(copy.deepcopy(data["release"]["fr_c2r_1"]["ss"][0])),
     "gives one release window twice"),
])
def test_faulty_constraints_fail(inputs, tmp_path, change, reason):
    path = broken(tmp_path, change)
    with pytest.raises(CharacteriseError, match=reason.replace("(", r"\(")):
        write(inputs, tmp_path, "ss", path)
    assert not (tmp_path / "fickle_ring_ss.lib").exists()


def test_other_corner_is_not_read(inputs, tmp_path):
    # a fault at ss leaves the tt library alone
    path = broken(tmp_path, lambda data: data["fr_detff_1"]["ss"].pop("hold_rising"))
    assert "hold_rising" in write(inputs, tmp_path, "tt", path).read_text()


def test_command_reports_the_failure(inputs, tmp_path, capsys):
    figures, lef = inputs
    code = liberty.main(["--corner", "tt", "--figures", str(figures), "--lef", str(lef),
                         "--constraints", str(tmp_path / "none.json"), "--out", str(tmp_path / "out.lib")])
    assert code == 1
    assert "liberty: FAIL:" in capsys.readouterr().err
