# Clocked cell characterisation tests
import itertools
from pathlib import Path

import pytest

from fickle_ring import characterise as ch
from fickle_ring import logic

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "fr_detff_1.spice"
TT = ch.CORNERS["tt"]


@pytest.fixture(scope="module")
def flop():
    return logic.load()["fr_detff_1"]


@pytest.fixture(scope="module")
def grid():
    found = ch.kit_grid(TT)
    return dict(found, slews=found["slews"][1:2], loads=found["loads"][1:2])


def jobs(flop, grid, folder, netlist=SCHEMATIC):
    return {job.name: job for job in ch.clocked_jobs_for(flop, netlist, TT, grid, folder)}


# logic

def ideal(path):
    """Q of an ideal double-edge flip-flop after the path, None while unknown."""
    held = None
    for before, after in zip(path, path[1:]):
        if before[0] != after[0]:
            held = before[1] if before[1] == after[1] else None
    return held


@pytest.mark.parametrize("clock, data, held", list(itertools.product((0, 1), repeat=3)))
def test_path_reaches_the_state(flop, clock, data, held):
    path = flop.path(clock, data, held)
    assert path[-1] == (clock, data)
    assert ideal(path) == held
    assert sum(1 for before, after in zip(path, path[1:]) if before[0] != after[0]) == 2


def test_statetable_takes_d_at_both_edges(flop):
    assert flop.statetable() == [["R", "L", "L"], ["R", "H", "H"], ["F", "L", "L"], ["F", "H", "H"],
                                 ["L", "-", "N"], ["H", "-", "N"]]


def test_leakage_nodes(flop):
    assert flop.nodes((0, 1), 0) == {"Q": 0, "lo": 1, "hi": 0}
    assert flop.nodes((1, 0), 1) == {"Q": 1, "hi": 0, "lo": 1}


def test_missing_latches_fail():
    with pytest.raises(logic.LogicError, match="no 'latches'"):
        logic.Clocked("probe", {"clock": "CLK", "data": "D", "output": "Q"})
    with pytest.raises(logic.LogicError, match="needs two nodes"):
        logic.Clocked("probe", {"clock": "CLK", "data": "D", "output": "Q", "latches": ["lo"]})


def test_jobs_of_one_corner(flop, grid, tmp_path):
    names = sorted(jobs(flop, grid, tmp_path))
    assert len(names) == 17
    assert "CLK_fall_Q_rise" in names and "D_fall_quiet_CLK1_Q0" in names and "leakage" in names


# ngspice runs of the schematic

@pytest.mark.parametrize("name", ["CLK_rise_Q_rise", "CLK_fall_Q_fall"])
def test_one_point_of_each_edge(flop, grid, tmp_path, name):
    print(f"simulating one point of fr_detff_1 {name}")
    row, = jobs(flop, grid, tmp_path)[name]()
    print(f"delay {row['delay'] * 1e12:.1f} ps, slew {row['transition'] * 1e12:.1f} ps")
    assert 50e-12 < row["delay"] < 1e-9
    assert 20e-12 < row["transition"] < 1e-9


def test_quiet_clock_edge_holds(flop, grid, tmp_path):
    row, = jobs(flop, grid, tmp_path)["CLK_fall_quiet_Q1"]()
    assert 0 < row["energy"] < 100e-15


def test_edge_that_cannot_switch_fails(flop, grid, tmp_path):
    # D equals Q before the edge, so Q stays and the table must stop
    deck = ch.edge_deck(flop, SCHEMATIC, ch.subcircuit_ports(SCHEMATIC, "fr_detff_1"), TT, grid, "CLK",
                        flop.path(0, 1, 1), False, [(grid["slews"][0], grid["loads"][0])], "probe", True)
    with pytest.raises(ch.CharacteriseError, match=r"measure\s+t50|meas tran t50 .* failed"):
        ch.run_ngspice(deck, tmp_path, "probe")


def test_quiet_edge_that_switches_fails(flop, grid, tmp_path):
    deck = ch.edge_deck(flop, SCHEMATIC, ch.subcircuit_ports(SCHEMATIC, "fr_detff_1"), TT, grid, "CLK",
                        flop.path(0, 1, 0), True, [(grid["slews"][0], grid["loads"][0])], "probe", False)
    log = ch.run_ngspice(deck, tmp_path, "probe")
    with pytest.raises(ch.CharacteriseError, match="while it must hold"):
        ch.quiet_rows(log, [grid["slews"][0]], 0, TT, "probe")


def test_every_leakage_state_holds(flop, grid, tmp_path):
    rows = jobs(flop, grid, tmp_path)["leakage"]()
    assert len(rows) == 8
    assert all(10e-12 < row["power"] < 10e-9 for row in rows)


def test_netlist_without_clock_fails(flop, grid, tmp_path):
    netlist = tmp_path / "fr_detff_1.spice"
    netlist.write_text(SCHEMATIC.read_text().replace(".subckt fr_detff_1 D CLK Q VDD VSS",
                                                     ".subckt fr_detff_1 D C Q VDD VSS"))
    with pytest.raises(ch.CharacteriseError, match="has no port CLK"):
        jobs(flop, grid, tmp_path, netlist)


def test_netlist_for_another_cell_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="a netlist is given for fr_c2_1"):
        ch.characterise(["fr_detff_1"], ["tt"], 1, tmp_path, tmp_path, sources={"fr_c2_1": SCHEMATIC})


# reduction

def synthetic(flop, first, second):
    """Results with CLK rise tables of energy 'first' and CLK fall tables of 'second'."""
    results = {}
    for clock_edge, edge in itertools.product(("rise", "fall"), repeat=2):
        energy = first if clock_edge == "rise" else second
        results[(flop.name, "tt", f"CLK_{clock_edge}_Q_{edge}")] = [
            {"delay": 1e-10, "transition": 5e-11, "energy": energy, "charge": 2.4e-15}]
    for clock_edge, held in itertools.product(("rise", "fall"), (0, 1)):
        results[(flop.name, "tt", f"CLK_{clock_edge}_quiet_Q{held}")] = [{"energy": 1e-15, "charge": 3.6e-15}]
    for edge, level, held in itertools.product(("rise", "fall"), (0, 1), (0, 1)):
        results[(flop.name, "tt", f"D_{edge}_quiet_CLK{level}_Q{held}")] = [{"energy": 2e-15, "charge": 6e-15}]
    results[(flop.name, "tt", "leakage")] = [{"when": "!CLK&!D&!Q", "power": 2e-10}, {"when": "CLK&D&Q", "power": 4e-10}]
    return results


@pytest.mark.parametrize("first, second", [(10e-15, 20e-15), (20e-15, 10e-15)])
def test_output_energy_is_the_mean_of_both_edges(flop, first, second):
    found = ch.clocked_figures(flop, TT, {}, synthetic(flop, first, second))
    assert found["energy"]["rise"] == [pytest.approx(15e-15)]
    assert found["energy"]["fall"] == [pytest.approx(15e-15)]
    assert found["cell_leakage"] == pytest.approx(3e-10)
    # CLK charge: two quiet edges at 3.6 fC and two switching ones at 2.4 fC, over 1.2 V
    assert found["pins"]["CLK"]["rise_capacitance"] == pytest.approx(2.5e-15)
    assert found["pins"]["D"]["capacitance"] == pytest.approx(5e-15)


def test_missing_run_fails_the_reduction(flop):
    results = synthetic(flop, 1e-15, 1e-15)
    del results[(flop.name, "tt", "D_rise_quiet_CLK1_Q0")]
    with pytest.raises(KeyError):
        ch.clocked_figures(flop, TT, {}, results)
