# fr_detff_1 model tests
import json
import math
import re
import shutil
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
import pytest
from cocotb_tools.runner import get_runner

from fickle_ring.verilog import VerilogError, edge_next_states, edge_udp_rows, write

CASES = Path(__file__).resolve().parent / "cases" / "verilog"
LIBERTY = {"tt": CASES / "fr_detff_1_tt.lib", "ss": CASES / "fr_detff_1_ss.lib"}
DOUBLE_EDGE = [(["R", "L"], "-", "L"), (["R", "H"], "-", "H"), (["F", "L"], "-", "L"),
               (["F", "H"], "-", "H"), (["L", "-"], "-", "N"), (["H", "-"], "-", "N")]
DELAY_SLEW = 0.0966
KINDS = [f"{kind}_{clock}" for kind in ("setup", "hold") for clock in ("rising", "falling")]


def liberty_windows(path):
    """{PARAMETER: ns} of the Liberty case, read at the delay slew on both pins with numpy."""
    from liberty.parser import parse_liberty

    library = parse_liberty(path.read_text())
    index = np.array([0.0186, 0.51636, 1.263, 2.5074])
    found = {}
    for timing in library.get_group("cell", "fr_detff_1").get_group("pin", "D").get_groups("timing"):
        kind = str(timing["timing_type"])
        for edge in ("rise", "fall"):
            table = np.array(timing.get_group(f"{edge}_constraint").get_array("values"))
            across = [np.interp(DELAY_SLEW, index, row) for row in table]
            found[f"{kind}_{edge}".upper()] = float(np.interp(DELAY_SLEW, index, across))
    return found


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    out = tmp_path_factory.mktemp("detff")
    print(f"writing fr_detff_1 from {LIBERTY['tt'].name} with the ss windows of {LIBERTY['ss'].name}")
    write(LIBERTY["tt"], out, ["fr_detff_1"], {"ss": LIBERTY["ss"]})
    return out / "fr_detff_1.v"


# UDP

def test_double_edge_udp_rows():
    rows = edge_udp_rows(edge_next_states("probe", ["CLK", "D"], DOUBLE_EDGE), 2)
    assert rows[:2] == ["(01) 0 ? : ? : 0;", "(10) 0 ? : ? : 0;"]
    assert "(0x) 1 ? : 1 : 1;" in rows and "(x0) 0 ? : 0 : 0;" in rows
    assert rows[-2:] == ["? * ? : ? : -;", "? ? * : ? : x;"]
    assert not any(row.startswith(("(01) x", "(10) x")) for row in rows)


def test_disagreeing_edge_rows_fail():
    rows = DOUBLE_EDGE + [(["R", "L"], "-", "H")]
    with pytest.raises(VerilogError, match="rows disagree for CLK rising with D=0"):
        edge_next_states("probe", ["CLK", "D"], rows)


def test_single_edge_table_holds_at_the_other_edge():
    known = edge_next_states("probe", ["CLK", "D"], DOUBLE_EDGE[:2] + DOUBLE_EDGE[4:])
    assert known[("1", "1"), ("0", "1"), "0"] == "0"
    assert known[("0", "1"), ("1", "1"), "0"] == "1"


def test_change_without_a_row_fails():
    with pytest.raises(VerilogError, match="no next state for D rising with CLK=0"):
        edge_next_states("probe", ["CLK", "D"], DOUBLE_EDGE[:4] + DOUBLE_EDGE[5:])


# written model

def test_paths_are_the_table_entries(model):
    text = model.read_text()
    assert "(posedge CLK => (Q : D)) = (0.259633, 0.24679);" in text
    assert "(negedge CLK => (Q : D)) = (0.272, 0.264);" in text
    assert not re.search(r"\$(setup|hold)\w*\s*\(", text)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_windows_are_the_liberty_tables(model, corner):
    text = model.read_text()
    branch = text.split("`ifdef FR_CORNER_SS")[1].split("`else")
    part = branch[0] if corner == "ss" else branch[1].split("`endif")[0]
    written = {key: float(value) for key, value in re.findall(r"parameter real (\w+) = (\S+);", part)}
    wanted = liberty_windows(LIBERTY[corner])
    print(f"{corner} windows: " + ", ".join(f"{key} {value * 1e3:.2f} ps" for key, value in wanted.items()))
    assert written.keys() == wanted.keys() and len(written) == 8
    for key, value in wanted.items():
        assert written[key] == pytest.approx(value, abs=1e-6), key


def test_hand_computed_window(model):
    # setup_rising rise at 96.6 ps on both pins, between 0.071, 0.052, 0.183 and 0.161
    share = (0.0966 - 0.0186) / (0.51636 - 0.0186)
    value = (0.071 * (1 - share) ** 2 + (0.052 + 0.183) * share * (1 - share) + 0.161 * share ** 2)
    assert f"parameter real SETUP_RISING_RISE = {value:.6g};" in model.read_text()


def test_missing_constraint_fails(tmp_path):
    text = LIBERTY["ss"].read_text()
    start = text.index("timing_type : hold_falling;")
    cut = text[:text.rindex("timing () {", 0, start)] + "    }\n  }\n}\n"
    broken = tmp_path / "fickle_ring_ss.lib"
    broken.write_text(cut)
    with pytest.raises(VerilogError, match="has no hold_falling on D"):
        write(LIBERTY["tt"], tmp_path / "out", ["fr_detff_1"], {"ss": broken})
    assert not (tmp_path / "out").exists()


def test_garbled_constraint_value_fails(tmp_path):
    broken = tmp_path / "fickle_ring_ss.lib"
    broken.write_text(LIBERTY["ss"].read_text().replace("0.124, 0.091", "0.124, 0.0q1"))
    with pytest.raises(VerilogError, match="not a number"):
        write(LIBERTY["tt"], tmp_path / "out", ["fr_detff_1"], {"ss": broken})


# setup and hold in Icarus

def offsets(windows, clock_edge, data_edge):
    """Offsets in ps of D after CLK just inside and just outside each window of one edge pair."""
    clock = "RISING" if clock_edge == "rise" else "FALLING"
    data = data_edge.upper()
    setup = max(windows[f"SETUP_{clock}_{data}"], 0.0) * 1e3
    hold = max(windows[f"HOLD_{clock}_{data}"], 0.0) * 1e3
    return {("setup", "inside"): math.floor(-setup) + 1, ("setup", "outside"): math.ceil(-setup) - 1,
            ("hold", "inside"): math.ceil(hold) - 1, ("hold", "outside"): math.floor(hold) + 1}


def cases(corner):
    """Each window just inside and just outside; the paths' delays are tt at both corners, as SDF gives others."""
    windows = liberty_windows(LIBERTY[corner])
    text = LIBERTY["tt"].read_text()
    delays = {}
    for kind in ("rising_edge", "falling_edge"):
        block = text[text.index(f"timing_type : {kind};"):]
        rise, fall = (float(re.search(rf'{table} \(\w+\) {{.*?values \("[^"]*", "[^,]*, ([^"]*)"', block, re.S).group(1))
                      for table in ("cell_rise", "cell_fall"))
        delays[kind] = {"rise": round(rise * 1e3), "fall": round(fall * 1e3)}
    found = []
    for clock_edge in ("rise", "fall"):
        for data_edge in ("rise", "fall"):
            old, new = ("0", "1") if data_edge == "rise" else ("1", "0")
            for (kind, side), offset in offsets(windows, clock_edge, data_edge).items():
                expected = "x" if side == "inside" else new if kind == "setup" else old
                delay = None
                if expected == new:
                    delay = delays["rising_edge" if clock_edge == "rise" else "falling_edge"][data_edge]
                found.append({"name": f"{kind} {side}, CLK {clock_edge}, D {data_edge} at {offset:+d} ps",
                              "clock_edge": clock_edge, "data_edge": data_edge, "offset_ps": offset,
                              "q": expected, "delay_ps": delay})
    return found


def simulate(model, corner, case_list, folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    runner = get_runner("icarus")
    defines = {"FR_CORNER_SS": 1} if corner == "ss" else {}
    print(f"compiling the model for {corner} with iverilog -gspecify")
    log = folder / "build.log"
    try:
        runner.build(sources=[model], hdl_toplevel="fr_detff_1", build_args=["-gspecify"], defines=defines,
                     build_dir=folder / "build", timescale=("1ns", "1ps"), always=True, log_file=log)
    except RuntimeError as error:
        pytest.fail(f"iverilog failed: {error}\n{log.read_text()[-3000:]}")
    messages = [line for line in log.read_text().splitlines() if re.search(r"warning|error|sorry", line, re.I)]
    assert not messages, "iverilog warned on the model:\n" + "\n".join(messages)

    print(f"simulating {len(case_list)} cases")
    results = folder / "results.xml"
    try:
        runner.test(test_module="detff_bench", hdl_toplevel="fr_detff_1", build_dir=folder / "build",
                    test_dir=folder, results_xml=str(results), seed=1,
                    extra_env={"DETFF_CASES": json.dumps(case_list), "DETFF_CORNER": corner})
    except SystemExit as stop:
        print(f"the simulation stopped with code {stop.code}")
    if not results.is_file():
        pytest.fail("the simulation left no results")
    verdicts = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failure = case.find("failure")
        verdicts[case.get("name")] = failure.get("message", "") if failure is not None else "pass"
    return verdicts


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_setup_and_hold_windows(model, corner, tmp_path):
    case_list = cases(corner)
    verdicts = simulate(model, corner, case_list, tmp_path)
    assert verdicts == {"windows": "pass"}, verdicts


def test_ss_windows_catch_what_tt_passes(model, tmp_path):
    tt = liberty_windows(LIBERTY["tt"])
    offset = offsets(tt, "rise", "rise")[("setup", "outside")]
    case = {"name": f"tt setup outside at ss, CLK rise, D rise at {offset:+d} ps", "clock_edge": "rise",
            "data_edge": "rise", "offset_ps": offset, "q": "x", "delay_ps": None}
    verdicts = simulate(model, "ss", [case], tmp_path)
    assert verdicts == {"windows": "pass"}, verdicts
