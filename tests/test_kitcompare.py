# Library cells beside their kit forms
from pathlib import Path

import pytest

from fickle_ring import ROOT
from fickle_ring.kitcompare import judge, main, rows, slower
from fickle_ring.kitref import KIT, LIBERTY, KitrefError

CASES = Path(__file__).resolve().parent / "cases" / "kitcompare"

# kit form of fr_c2_1, 30.8448 um2: B is slower on both edges
KIT_RISE = 0.35398
KIT_FALL = 0.57700


@pytest.fixture(scope="module")
def kit_liberty(pdk_root):
    path = Path(pdk_root) / KIT / LIBERTY
    if not path.is_file():
        pytest.fail(f"{path} not found")
    return path


def arc(source, rising, delay, energy=0.005):
    return {"arc": f"{source} {'rise' if rising else 'fall'}", "source": source, "rising": rising,
            "delay": delay, "energy": energy}


def figures(area, delays):
    """Figures shaped like kitcompare's, from {(input, rising): delay}."""
    return {
        "area": area,
        "arcs": [arc(source, rising, delay) for (source, rising), delay in delays.items()],
        "leakage": [100.0, 200.0],
        "input_cap": {"A": 0.004, "B": 0.003},
    }


def table(cell, kit):
    return {item["figure"]: item for item in rows(cell, kit)}


def compare(tmp_path, kit_liberty, library, *cells):
    out = tmp_path / "kit_compare_tt.txt"
    code = main([*cells, "--lib", str(library), "--kit-lib", str(kit_liberty), "--out", str(out)])
    return code, out


def test_slower_input_when_a_is_slower():
    print("A slower on both edges: its delays are compared")
    cell = figures(10.0, {("A", True): 0.30, ("A", False): 0.50,
                          ("B", True): 0.20, ("B", False): 0.40})
    kit = figures(20.0, {("A", True): 0.70, ("A", False): 0.90,
                         ("B", True): 0.60, ("B", False): 0.80})
    found = table(cell, kit)
    assert found["Q rise delay (ps)"]["cell"] == 0.30 and found["Q rise delay (ps)"]["kit"] == 0.70
    assert found["Q fall delay (ps)"]["cell"] == 0.50 and found["Q fall delay (ps)"]["kit"] == 0.90
    assert found["Q rise delay (ps)"]["pins"] == ("A", "A")


def test_slower_input_when_b_is_slower():
    print("B slower on both edges: its delays are compared")
    cell = figures(10.0, {("A", True): 0.20, ("A", False): 0.40,
                          ("B", True): 0.30, ("B", False): 0.50})
    kit = figures(20.0, {("A", True): 0.60, ("A", False): 0.80,
                         ("B", True): 0.70, ("B", False): 0.90})
    found = table(cell, kit)
    assert found["Q rise delay (ps)"]["cell"] == 0.30 and found["Q rise delay (ps)"]["kit"] == 0.70
    assert found["Q fall delay (ps)"]["cell"] == 0.50 and found["Q fall delay (ps)"]["kit"] == 0.90
    assert found["Q fall delay (ps)"]["pins"] == ("B", "B")


def test_slower_input_differs_between_cell_and_kit():
    print("A slower in the cell and B in the kit form: each takes its own slower input")
    cell = [arc("A", True, 0.30), arc("B", True, 0.25)]
    kit = [arc("A", True, 0.60), arc("B", True, 0.65)]
    assert slower(cell, True)["source"] == "A"
    assert slower(kit, True)["source"] == "B"
    with pytest.raises(KitrefError, match="no arc of Q fall"):
        slower(cell, False)


def test_goal_is_judged_just_past_point_six():
    print("0.600 of the kit form meets the goal, 0.601 does not")
    assert judge(0.600) == "met"
    assert judge(0.6) == "met"
    assert judge(0.601) == "not met"
    assert judge(0.6001) == "not met"
    assert judge(6.0 / 10.0) == "met"


def test_goal_on_area_from_the_table():
    print("area 0.600 and 0.601 of the kit form's, through the table")
    delays = {("A", True): 0.3, ("A", False): 0.3, ("B", True): 0.3, ("B", False): 0.3}
    kit = figures(30.8448, delays)
    met = table(figures(0.600 * 30.8448, delays), kit)["Area (um2)"]
    missed = table(figures(0.601 * 30.8448, delays), kit)["Area (um2)"]
    assert judge(met["cell"] / met["kit"]) == "met"
    assert judge(missed["cell"] / missed["kit"]) == "not met"


def test_flat_liberty_picks_each_edge_slower_input(tmp_path, kit_liberty, capsys):
    print("cell Liberty with B slower rising and A slower falling, area exactly 0.6 of the kit's")
    code, out = compare(tmp_path, kit_liberty, CASES / "unequal.lib", "fr_c2_1")
    assert code == 0, capsys.readouterr().err
    lines = {line.split("  ")[0]: line for line in out.read_text().splitlines()}
    assert lines["Area (um2)"].split()[2:] == ["18.51", "30.84", "0.600", "met"]
    assert lines["Q rise delay (ps)"].split()[4:] == [
        "400.0", "B", f"{KIT_RISE * 1000:.1f}", "B", f"{0.4 / KIT_RISE:.3f}", "not", "met"]
    assert lines["Q fall delay (ps)"].split()[4:] == [
        "500.0", "A", f"{KIT_FALL * 1000:.1f}", "B", f"{0.5 / KIT_FALL:.3f}", "not", "met"]
    assert lines["Energy a transition (fJ)"].split()[4] == "7.00"
    assert "Leakage is the mean of 2 states of the cell and 6 of the kit form." in lines


def test_report_matches_the_committed_one(tmp_path, kit_liberty):
    print("the C-elements of lib/fickle_ring_tt.lib beside their kit forms, as in the committed report")
    code, out = compare(tmp_path, kit_liberty, ROOT / "lib" / "fickle_ring_tt.lib",
                        "fr_c2_1", "fr_c2_2", "fr_c2s_1", "fr_c3_1")
    assert code == 0
    text = out.read_text()
    assert text == (ROOT / "reports" / "kit_compare_tt.txt").read_text()
    assert "generated by fickle_ring/kitcompare.py" in text.splitlines()[0]


def test_cell_missing_from_the_library_fails(tmp_path, kit_liberty, capsys):
    print("a library Liberty without fr_c3_1: a clear error and no report")
    code, out = compare(tmp_path, kit_liberty, CASES / "unequal.lib", "fr_c2_1", "fr_c3_1")
    assert code == 1
    assert "unequal.lib has no cell fr_c3_1" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_library_fails(tmp_path, kit_liberty, capsys):
    print("a library Liberty cut off inside a group")
    code, out = compare(tmp_path, kit_liberty, CASES / "garbled.lib", "fr_c2_1")
    assert code == 1
    assert "garbled.lib: cannot parse the Liberty" in capsys.readouterr().err
    assert not out.exists()


def test_missing_kit_cell_fails(tmp_path, kit_liberty, capsys):
    print("a kit Liberty without sg13g2_nand3_1")
    path = tmp_path / "no_nand3.lib"
    path.write_text(kit_liberty.read_text().replace("cell (sg13g2_nand3_1)",
                                                    "cell (sg13g2_nand3_x)"))
    code, _ = compare(tmp_path, path, CASES / "unequal.lib", "fr_c2_1")
    assert code == 1
    assert "no cell sg13g2_nand3_1" in capsys.readouterr().err


def test_other_units_fail(tmp_path, kit_liberty, capsys):
    print("a library Liberty in ps")
    path = tmp_path / "ps.lib"
    path.write_text((CASES / "unequal.lib").read_text().replace('"1ns"', '"1ps"'))
    code, _ = compare(tmp_path, kit_liberty, path, "fr_c2_1")
    assert code == 1
    assert "time_unit is '1ps', and only 1ns is read" in capsys.readouterr().err


def test_cell_without_a_kit_form_fails(tmp_path, kit_liberty, capsys):
    print("fr_strs_1 has no kit form")
    code, _ = compare(tmp_path, kit_liberty, ROOT / "lib" / "fickle_ring_tt.lib", "fr_strs_1")
    assert code == 1
    assert "no kit form of fr_strs_1" in capsys.readouterr().err
