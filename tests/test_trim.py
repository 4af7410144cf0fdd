# Characterisation trim
import itertools
import re
from pathlib import Path

import pytest

from fickle_ring import characterise as ch
from fickle_ring import libdiff, logic

ROOT = Path(__file__).resolve().parent.parent
TRIM = Path(__file__).resolve().parent / "cases" / "characterise" / "trim"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ["fr_c2_1", "fr_strs_1", "fr_c2r_1", "fr_strsr_1", "fr_strss_1", "fr_detff_1"]
TT = ch.CORNERS["tt"]


def misread_before(cell, point, size):
    """Energy points that the characteriser read wrongly before the trim.

    In a 7 by 7 table, the 300 fF column took a step of 137.5 ps, too coarse for the
    integral (fr_strsr_1's F rise_power at 329.4 ps read 1.04 fJ against 16.0 fJ with an
    eighth of the step), and at 1 fF the ramps of 1.263 ns and 2.507 ns began before the
    last walk edge had ended (points 35 and 42). An input pin's own energy is measured at
    1 fF, so its last two slews had the same fault.
    """
    if size == 49:
        return point % 7 == 6 or point in (35, 42)
    return point in (5, 6)


# the trim against the characteriser before it
# Both files of a corner are fickle_ring/liberty.py's output for the six cells of e6d1108,
# drawn and extracted at that commit, with that commit's release windows. The before files
# come from that commit's characteriser with the longest transition over side states, and
# the after files from the present characteriser.

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_trim_keeps_every_table(corner):
    before = libdiff.read(TRIM / f"before_{corner}.lib")
    after = libdiff.read(TRIM / f"after_{corner}.lib")
    print(f"{corner}: {len(before)} tables of {', '.join(CELLS)}")
    misses = libdiff.compare(before, after, CELLS, skip_energy=misread_before)
    for miss in misses:
        print(f"miss: {miss}")
    assert not misses


def test_walk_ends_before_the_measured_ramp():
    grid = ch.kit_grid(TT)
    quick = ch.ramp(ch.QUICK_SLEW, grid)
    checked = 0
    for cell_logic in logic.load().values():
        if not isinstance(cell_logic, logic.Logic):
            continue
        for arc in cell_logic.arcs():
            for state, slew, load in itertools.product(arc.states, grid["slews"], grid["loads"]):
                path = cell_logic.path(state)
                centres, start = ch.walk_times(cell_logic, path, load, grid)
                waves, centre, end = ch.input_waves(cell_logic, path, arc.pin, slew, load, TT, grid)
                last = centres[-1] + quick / 2 if centres else 0.0
                assert start - last >= ch.WALK_GAP - 1e-15
                assert centre - ch.ramp(slew, grid) / 2 == pytest.approx(start)
                for points in waves.values():
                    times = [time for time, _ in points]
                    assert times == sorted(times), f"{cell_logic.name} {arc.pin}: {points}"
                checked += 1
    print(f"{checked} walks end {ch.WALK_GAP * 1e9:.1f} ns before their measured ramp")
    assert checked > 1000


def test_walk_waits_for_q_to_settle():
    c2 = logic.load()["fr_c2_1"]
    grid = ch.kit_grid(TT)
    path = [(0, 0), (1, 1), (1, 0)]
    assert c2.output_moves(path) == [True, False]
    centres, start = ch.walk_times(c2, path, 300e-15, grid)
    quick = ch.ramp(ch.QUICK_SLEW, grid)
    print(f"walk edges at {[round(centre * 1e9, 3) for centre in centres]} ns, ramp from {start * 1e9:.3f} ns")
    assert centres[1] - centres[0] == pytest.approx(quick + ch.settle_time(300e-15))
    assert start - centres[1] == pytest.approx(quick / 2 + ch.WALK_GAP)


def test_walk_from_a_state_that_does_not_set_q_fails():
    c2 = logic.load()["fr_c2_1"]
    with pytest.raises(logic.LogicError, match="does not set Q"):
        c2.output_moves([(0, 1), (1, 1)])


# the heavy load against a finer step

def test_heavy_load_against_a_finer_step(tmp_path):
    netlist = EXTRACTED / "fr_strsr_1.spice"
    cell_logic = logic.load()["fr_strsr_1"]
    grid = ch.kit_grid(TT)
    ports = ch.subcircuit_ports(netlist, "fr_strsr_1")
    arc = next(arc for arc in cell_logic.arcs() if arc.pin == "F" and arc.edge == 1)
    point = [(grid["slews"][3], grid["loads"][6])]
    deck, rising = ch.sweep_deck(cell_logic, netlist, ports, TT, grid, "F", arc.states[0], point, "heavy", True)
    step = float(re.search(r"^tran (\S+) ", deck, re.M).group(1))
    fine = re.sub(r"^tran (\S+) (\S+) (\S+) (\S+)$",
                  lambda match: f"tran {step / 8:.4g} {match.group(2)} {match.group(3)} {step / 8:.4g}",
                  deck, flags=re.M)
    rows = {}
    for name, text in (("table", deck), ("fine", fine)):
        log = ch.run_ngspice(text, tmp_path / name, name)
        rows[name], = ch.table_rows(log, point, rising, TT, grid, name)
        print(f"{name} step: delay {rows[name]['delay'] * 1e12:.1f} ps, "
              f"energy {rows[name]['energy'] * 1e15:.2f} fJ")
    assert rows["table"]["delay"] == pytest.approx(rows["fine"]["delay"], rel=0.01)
    assert rows["table"]["energy"] == pytest.approx(rows["fine"]["energy"], rel=0.05)


# the comparison itself

def liberty(path, delay, energy, cell="fr_x"):
    """A one-table Liberty file: Q's cell_rise and rise_power from A, two points each."""
    path.write_text(f"""library (probe) {{
  time_unit : "1ns";
  cell ({cell}) {{
    pin (Q) {{
      direction : output;
      timing () {{
        related_pin : "A";
        cell_rise (scalar) {{ values ("{delay[0]}, {delay[1]}"); }}
      }}
      internal_power () {{
        related_pin : "A";
        rise_power (scalar) {{ values ("{energy[0]}, {energy[1]}"); }}
      }}
    }}
  }}
}}
""")
    return libdiff.read(path)


@pytest.mark.parametrize("old, new, missed", [
    ((0.100, 0.010), (0.1049, 0.0119), False),
    ((0.100, 0.010), (0.1051, 0.010), True),
    ((0.100, 0.010), (0.100, 0.01201), True),
    ((0.1049, 0.010), (0.100, 0.010), False),
    ((0.1060, 0.010), (0.100, 0.010), True),
])
def test_delay_just_past_the_bound_is_a_miss(tmp_path, old, new, missed):
    before = liberty(tmp_path / "before.lib", old, (0.01, 0.01))
    after = liberty(tmp_path / "after.lib", new, (0.01, 0.01))
    misses = libdiff.compare(before, after)
    print(f"{old} against {new}: {[str(miss) for miss in misses]}")
    assert bool(misses) == missed


@pytest.mark.parametrize("old, new, missed", [
    (0.0100, 0.0134, False),
    (0.0100, 0.0136, True),
    (0.0136, 0.0100, True),
    (0.0002, 0.0006, False),
    (0.0003, -0.0003, True),
])
def test_energy_just_past_the_factor_is_a_miss(tmp_path, old, new, missed):
    before = liberty(tmp_path / "before.lib", (0.1, 0.1), (old, old))
    after = liberty(tmp_path / "after.lib", (0.1, 0.1), (new, new))
    misses = libdiff.compare(before, after)
    print(f"energy {old} against {new} pJ: {len(misses)} misses")
    assert bool(misses) == missed


def test_skipped_energy_point_is_not_compared(tmp_path):
    before = liberty(tmp_path / "before.lib", (0.1, 0.1), (0.01, 0.01))
    after = liberty(tmp_path / "after.lib", (0.1, 0.1), (0.05, 0.01))
    assert libdiff.compare(before, after, skip_energy=lambda cell, point, size: point == 0) == []
    assert len(libdiff.compare(before, after)) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(libdiff.DiffError, match="not found"):
        libdiff.read(tmp_path / "none.lib")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library (x) { time_unit : "1ns"; cell (a) { pin (Q) { timing ( {')
    with pytest.raises(libdiff.DiffError, match="cannot parse"):
        libdiff.read(path)


def test_missing_cell_fails(tmp_path):
    before = liberty(tmp_path / "before.lib", (0.1, 0.1), (0.01, 0.01))
    after = liberty(tmp_path / "after.lib", (0.1, 0.1), (0.01, 0.01), cell="fr_y")
    with pytest.raises(libdiff.DiffError, match="no tables of fr_x"):
        libdiff.compare(before, after, ["fr_x"])
    with pytest.raises(libdiff.DiffError, match="in one file only"):
        libdiff.compare(before, after)


@pytest.mark.parametrize("path, moves", [
    ([(1, 1), (0, 1), (1, 1), (1, 0)], [True, False, False]),
    ([(0, 0), (1, 0), (1, 1), (0, 1)], [True, False, True]),
])
def test_flip_flop_walk_moves_q_only_at_a_clock_edge_with_new_data(path, moves):
    flop = logic.load()["fr_detff_1"]
    print(f"{path}: {flop.output_moves(path)}")
    assert flop.output_moves(path) == moves
