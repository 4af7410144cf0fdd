# Characteriser tests
import json
from pathlib import Path

import pytest

from fickle_ring import characterise as ch
from fickle_ring import liberty, logic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
TT = ch.CORNERS["tt"]


@pytest.fixture(scope="module")
def grid():
    return ch.kit_grid(TT)


@pytest.fixture(scope="module")
def c2():
    return logic.load()["fr_c2_1"]


def one_point(grid, slew=1, load=1):
    return dict(grid, slews=[grid["slews"][slew]], loads=[grid["loads"][load]])


def first_arc(cell_logic):
    return cell_logic.arcs()[0]


# kit grid

def test_grid_is_the_kits(grid):
    assert len(grid["slews"]) == 7 and len(grid["loads"]) == 7
    assert grid["slews"][0] == pytest.approx(18.6e-12)
    assert grid["loads"][-1] == pytest.approx(300e-15)
    assert (grid["lower"], grid["output"], grid["upper"]) == (0.2, 0.5, 0.8)


def test_unknown_kit_liberty_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="not found"):
        ch.kit_grid(TT, tmp_path / "nokit" / "lib" / "nokit_typ.lib")


def test_garbled_kit_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) { time_unit : \"1ns\"; cell (a) { area : ")
    with pytest.raises(ch.CharacteriseError, match="cannot parse"):
        ch.kit_grid(TT, path)


def test_wrong_corner_liberty_fails():
    slow = ch.kit_grid(ch.CORNERS["ss"])
    assert slow["voltage"] == pytest.approx(1.08)
    with pytest.raises(ch.CharacteriseError, match="is not corner"):
        ch.kit_grid(ch.CORNERS["ss"], Path(ch.pdk_root()) / ch.KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / TT.kit_lib)


# netlists

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="not found"):
        ch.subcircuit_ports(tmp_path / "fr_c2_1.spice", "fr_c2_1")


def test_cut_short_netlist_fails():
    with pytest.raises(ch.CharacteriseError, match="no complete .subckt"):
        ch.subcircuit_ports(CASES / "cut_short.spice", "fr_c2_1")


def test_extracted_ports():
    assert ch.subcircuit_ports(EXTRACTED / "fr_c2_1.spice", "fr_c2_1") == ["A", "B", "Q", "VDD", "VSS"]


# ngspice runs

def run_first_table(tmp_path, grid, c2, netlist):
    arc = first_arc(c2)
    ports = ch.subcircuit_ports(netlist, "fr_c2_1")
    return ch.table_job(c2, netlist, ports, TT, one_point(grid), arc, arc.states[0], tmp_path)()


def test_one_point_of_the_extracted_cell(tmp_path, grid, c2):
    print("simulating one point of fr_c2_1 A to Q rising")
    row, = run_first_table(tmp_path, grid, c2, EXTRACTED / "fr_c2_1.spice")
    assert 50e-12 < row["delay"] < 1e-9
    assert 50e-12 < row["transition"] < 1e-9
    assert 1e-15 < row["charge"] / TT.vdd < 10e-15


def test_ngspice_error_fails_the_table(tmp_path, grid, c2):
    with pytest.raises(ch.CharacteriseError, match="ngspice"):
        run_first_table(tmp_path, grid, c2, CASES / "unknown_model.spice")


def test_failed_measure_fails_the_table(tmp_path, grid, c2):
    with pytest.raises(ch.CharacteriseError, match="failed"):
        run_first_table(tmp_path, grid, c2, CASES / "no_output_edge.spice")


def test_leakage_states_hold(tmp_path, c2):
    netlist = EXTRACTED / "fr_c2_1.spice"
    rows = ch.leakage_job(c2, netlist, ch.subcircuit_ports(netlist, "fr_c2_1"), TT, tmp_path)()
    assert len(rows) == 6
    assert all(10e-12 < row["power"] < 10e-9 for row in rows)


# printed values

def test_missing_value_fails():
    log = "point 0 centre 1 end 2\nt50 = 1e-9\n"
    with pytest.raises(ch.CharacteriseError, match="no t20"):
        ch.parse_points(log, ("t50", "t20"), 1, "probe")


def test_missing_point_fails():
    log = "point 0 centre 1 end 2\nt50 = 1e-9\n"
    with pytest.raises(ch.CharacteriseError, match="1 of 2 points"):
        ch.parse_points(log, ("t50",), 2, "probe")


# worst side state

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_delay_and_transition_in_either_order(order):
    first = [{"delay": 1e-10, "transition": 5e-11}, {"delay": 3e-10, "transition": 4e-11}]
    second = [{"delay": 2e-10, "transition": 3e-11}, {"delay": 2e-10, "transition": 6e-11}]
    tables = [first, second]
    chosen = ch.worst([tables[at] for at in order])
    print(f"worst of two states, order {order}: {chosen}")
    assert [row["delay"] for row in chosen] == [2e-10, 3e-10]
    assert [row["transition"] for row in chosen] == [5e-11, 6e-11]


def test_worst_of_nothing_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.worst([])


def test_worst_of_unequal_tables_fails():
    with pytest.raises(ch.CharacteriseError, match="differ in size"):
        ch.worst([[{"delay": 1e-10, "transition": 1e-11}], []])


# Liberty writer

def test_liberty_needs_figures(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="not found"):
        liberty.write(tmp_path / "figures.json", "tt", tmp_path / "out.lib", ROOT / "lef")
    (tmp_path / "figures.json").write_text(json.dumps({"grids": {}, "cells": {}}))
    with pytest.raises(ch.CharacteriseError, match="no figures for corner tt"):
        liberty.write(tmp_path / "figures.json", "tt", tmp_path / "out.lib", ROOT / "lef")


def test_area_is_the_lef_size():
    assert liberty.area(ROOT / "lef" / "fr_c2_1.lef") == pytest.approx(9 * 0.48 * 3.78)
