# Constraint bench tests
import shutil
from pathlib import Path

import pytest

from fickle_ring import characterise as ch
from fickle_ring import constraints as cs
from fickle_ring import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "constraints"
KIT_TYP = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TT = ch.CORNERS["tt"]
VDD = 1.2
PS = 1e-12

# edges of the recorded runs: the fastest slew pair at tt
RAMPS = {"derate": 1.0, "lower": 0.2, "upper": 0.8}
LINE = cs.timeline(18.6 * PS, 18.6 * PS, RAMPS)


def recorded(name, keys=("tq", "vend")):
    return cs.read_values((CASES / name).read_text(), keys, name)


@pytest.fixture(scope="module")
def reference():
    values = recorded("reference.out")
    return values["tq"] - LINE.clock


# kit grid

def test_grid_is_the_kits_constraint_template():
    d_slews, clock_slews = cs.constraint_grid(TT)
    assert d_slews == clock_slews
    assert [round(value / PS, 2) for value in d_slews] == [18.6, 516.36, 1263.0, 2507.4]


def test_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(cs.BenchError, match="not found"):
        cs.constraint_grid(TT, tmp_path / "nokit" / "nokit_typ.lib")


def test_garbled_kit_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library (x) { time_unit : "1ns"; lu_table_template (CONSTRAINT_4x4) { ')
    with pytest.raises(cs.BenchError, match="cannot parse"):
        cs.constraint_grid(TT, path)


def test_kit_liberty_without_the_template_fails(tmp_path, pdk_root):
    text = (Path(pdk_root) / ch.KIT / KIT_TYP).read_text().replace("CONSTRAINT_4x4", "OTHER_4x4")
    path = tmp_path / "renamed.lib"
    path.write_text(text)
    with pytest.raises(cs.BenchError, match="no template CONSTRAINT_4x4"):
        cs.constraint_grid(TT, path)


# reading ngspice output

def test_recorded_run_reads():
    values = recorded("pass.out")
    assert values["tq"] == pytest.approx(1.541650e-9)
    assert values["vend"] == pytest.approx(1.2)


def test_missing_measurement_fails():
    with pytest.raises(cs.MeasureError, match="no vend"):
        recorded("no_measure.out")


def test_non_numeric_measurement_fails():
    with pytest.raises(cs.MeasureError, match="not a number"):
        recorded("garbled.out")


def test_measure_of_a_missing_node_fails():
    with pytest.raises(cs.MeasureError, match="no such vector"):
        recorded("no_vector.out")


def test_failed_crossing_reads_as_none():
    values = recorded("failed_capture.out")
    assert values["tq"] is None and values["vend"] == pytest.approx(1.2)


# push-out verdict

def test_recorded_runs_either_side_of_the_limit(reference):
    print(f"reference CLK to Q {reference / PS:.2f} ps")
    settled = cs.push_out(recorded("pass.out"), reference, LINE.clock, 1, VDD, "pass")
    late = cs.push_out(recorded("late.out"), reference, LINE.clock, 1, VDD, "late")
    assert settled.passed and 0 < settled.share < cs.LIMIT
    assert not late.passed and late.share > cs.LIMIT


@pytest.mark.parametrize("share, passes", [(cs.LIMIT - 1e-4, True), (cs.LIMIT + 1e-4, False)])
def test_push_out_just_either_side_of_the_limit(share, passes):
    reference = 200 * PS
    values = {"tq": 1e-9 + reference * (1 + share), "vend": VDD}
    assert cs.push_out(values, reference, 1e-9, 1, VDD, "case").passed is passes


def test_failed_capture_fails(reference):
    verdict = cs.push_out(recorded("failed_capture.out"), reference, LINE.clock, 0, VDD, "capture")
    assert not verdict.passed and "failed capture" in verdict.note


@pytest.mark.parametrize("level, passes", [(0.9 * VDD - 1e-3, False), (0.9 * VDD + 1e-3, True)])
def test_q_just_either_side_of_its_rail(level, passes):
    values = {"tq": 1.2e-9, "vend": level}
    assert cs.push_out(values, 200 * PS, 1e-9, 1, VDD, "rail").passed is passes


def test_q_at_its_rail_without_a_crossing_fails(reference):
    with pytest.raises(cs.MeasureError, match="crossing was not measured"):
        cs.push_out(recorded("failed_capture.out"), reference, LINE.clock, 1, VDD, "no crossing")


def test_failed_final_level_fails():
    with pytest.raises(cs.MeasureError, match="no level of Q"):
        cs.push_out({"tq": 1.2e-9, "vend": None}, 200 * PS, 1e-9, 1, VDD, "no level")


def test_crossing_before_the_edge_fails():
    with pytest.raises(cs.MeasureError, match="against reference"):
        cs.push_out({"tq": 0.9e-9, "vend": VDD}, 200 * PS, 1e-9, 1, VDD, "early")


# glitch verdict

def test_recorded_glitches():
    small = cs.glitch(recorded("glitch_pass.out", ("qext",)), 0, VDD, "small")
    large = cs.glitch(recorded("glitch_fail.out", ("qext",)), 0, VDD, "large")
    assert small.passed and not large.passed


@pytest.mark.parametrize("held", [0, 1])
@pytest.mark.parametrize("share, passes", [(cs.LIMIT - 1e-4, True), (cs.LIMIT + 1e-4, False)])
def test_glitch_just_either_side_of_the_bound(held, share, passes):
    extreme = share * VDD if held == 0 else VDD - share * VDD
    assert cs.glitch({"qext": extreme}, held, VDD, "case").passed is passes


def test_missing_glitch_measure_fails():
    with pytest.raises(cs.MeasureError, match="extreme of Q"):
        cs.glitch({"qext": None}, 0, VDD, "missing")


# worst of the two CLK edges

@pytest.mark.parametrize("rising, falling, expected", [(24 * PS, 17 * PS, "rising"), (17 * PS, 24 * PS, "falling")])
def test_greatest_takes_the_larger_edge_in_either_order(rising, falling, expected):
    assert cs.greatest([(rising, "rising"), (falling, "falling")])[1] == expected
    assert cs.greatest([(falling, "falling"), (rising, "rising")])[1] == expected


def test_greatest_of_nothing_fails():
    with pytest.raises(cs.BenchError):
        cs.greatest([])


# second-simulation rule

def verdict(share, passed=None):
    return cs.Verdict(share <= cs.LIMIT if passed is None else passed, share, f"{100 * share:.2f} %")


def test_confirm_passes_just_under_and_fails_inside():
    assert cs.confirm(verdict(0.095), verdict(0.21))


def test_confirm_with_swapped_sense_fails():
    with pytest.raises(cs.BenchError, match="fails at the constraint"):
        cs.confirm(verdict(0.21), verdict(0.095))


def test_confirm_far_under_the_limit_fails():
    with pytest.raises(cs.BenchError, match="not within"):
        cs.confirm(verdict(0.05), verdict(0.21))


def test_confirm_passing_inside_fails():
    with pytest.raises(cs.BenchError, match="still passes"):
        cs.confirm(verdict(0.095), verdict(0.099))


def test_confirm_takes_a_failed_capture_inside():
    assert cs.confirm(verdict(0.095), cs.Verdict(False, None, "failed capture"))


def test_inside_is_shorter_for_either_sign():
    assert cs.inside(100 * PS) == pytest.approx(70 * PS)
    assert cs.inside(-60 * PS) == pytest.approx(-78 * PS)


# search

def threshold_probe(threshold, calls):
    def probe(offset):
        calls.append(offset)
        return offset >= threshold
    return probe


@pytest.mark.parametrize("threshold", [3.3 * PS, -40 * PS, 250 * PS])
def test_bisection_finds_the_least_passing_offset(threshold):
    calls = []
    search = cs.bisect(threshold_probe(threshold, calls), 0.0, -1e-9, 1e-9)
    print(f"threshold {threshold / PS:.1f} ps: {search.value / PS:.2f} ps after {len(calls)} runs")
    assert search.value >= threshold
    assert len(calls) == 2 + search.widenings + cs.STEPS
    low = max(offset for offset, passed in search.trail if not passed)
    assert search.value - low == pytest.approx(2 * cs.HALF_WIDTH * 2 ** max(search.widenings - 1, 0) / 2 ** cs.STEPS)


def test_warm_start_inside_the_bracket_needs_no_widening():
    search = cs.bisect(threshold_probe(105 * PS, []), 100 * PS, -1e-9, 1e-9)
    assert search.widenings == 0


def test_search_that_always_fails_does_not_bracket():
    with pytest.raises(cs.SearchError, match="no bracket|still fails"):
        cs.bisect(lambda offset: False, 0.0, -1e-8, 1e-8)


def test_search_that_always_passes_does_not_bracket():
    with pytest.raises(cs.SearchError, match="no bracket|still passes"):
        cs.bisect(lambda offset: True, 0.0, -1e-8, 1e-8)


def test_inverted_bracket_fails():
    with pytest.raises(cs.SearchError, match="passes at"):
        cs.bisect(lambda offset: offset < 0, 0.0, -1e-9, 1e-9)


def test_search_stops_at_the_window_edge():
    with pytest.raises(cs.SearchError, match="edge of the deck's window"):
        cs.bisect(threshold_probe(300 * PS, []), 0.0, -100 * PS, 100 * PS)


def test_recorded_search_that_never_captures_fails(reference):
    text = (CASES / "failed_capture.out").read_text()

    def probe(offset):
        return cs.push_out(cs.read_values(text, ("tq", "vend"), "capture"), reference, LINE.clock, 0, VDD,
                           "capture").passed

    with pytest.raises(cs.SearchError):
        cs.bisect(probe, 0.0, -LINE.reach, LINE.reach)


def test_warm_centre_follows_the_row_above():
    table = [[10.0, 30.0, None], [20.0, None, None]]
    assert cs.warm_centre(table, (0, 0), None) == 0.0
    assert cs.warm_centre(table, (0, 2), (0, 1)) == 30.0
    assert cs.warm_centre(table, (1, 1), (1, 0)) == 40.0


def test_snake_visits_every_point_through_neighbours():
    order = cs.snake(4, 4)
    assert sorted(order) == [(row, column) for row in range(4) for column in range(4)]
    for (row, column), (next_row, next_column) in zip(order, order[1:]):
        assert abs(row - next_row) + abs(column - next_column) == 1


# waveforms

@pytest.mark.parametrize("check", cs.CHECKS)
def test_offset_sign_gives_d_more_time(check):
    run = cs.detff_run(LINE, check, "rising", "rise", 20 * PS, 200 * PS, VDD, "case")
    points = run.waves["D"]
    rising = [(start, end) for (start, low), (end, high) in zip(points, points[1:]) if high > low]
    centre = (rising[-1][0] + rising[-1][1]) / 2
    expected = LINE.clock - 20 * PS if check == "setup" else LINE.clock + 20 * PS
    assert centre == pytest.approx(expected)


def test_offset_past_the_window_fails():
    with pytest.raises(cs.SearchError, match="outside the deck's window"):
        cs.detff_run(LINE, "hold", "falling", "fall", -2 * LINE.reach, 200 * PS, VDD, "case")


def test_reference_moves_d_before_the_previous_edge_is_forgotten():
    run = cs.detff_run(LINE, "setup", "falling", "fall", None, None, VDD, "case")
    levels = [level for _, level in run.waves["D"]]
    assert levels[0] == VDD and levels[-1] == 0
    assert run.waves["CLK"][0][1] == 0 and run.waves["CLK"][-1][1] == 0


def test_points_out_of_order_fail():
    with pytest.raises(cs.BenchError, match="out of order"):
        cs.edge_points(0, [(1e-9, 50 * PS, 1), (1.01e-9, 50 * PS, 0)], VDD)


# racing edges

@pytest.mark.parametrize("cell, control, expected", [
    ("fr_c2r_1", "RESET_B", {("A", 0), ("B", 0)}),
    ("fr_strsr_1", "RESET_B", {("F", 0), ("R", 1)}),
    ("fr_strss_1", "SET_B", {("F", 1), ("R", 0)}),
])
def test_racing_edges_from_the_logic_table(cell, control, expected):
    cell_logic = logic.load()[cell]
    assert cs.control_of(cell_logic) == control
    found = cs.races(cell_logic, control)
    assert {(race.pin, race.edge) for race in found} == expected
    for race in found:
        assert race.moved == 1 - race.forced


def test_cell_without_a_control_fails():
    with pytest.raises(cs.BenchError, match="no single control"):
        cs.control_of(logic.load()["fr_c2_1"])


# output

def fake_result():
    tables = {arc: [[(index + row + column) * PS for column in range(4)] for row in range(4)]
              for index, arc in enumerate(cs.ARCS)}
    entry = {"pin": "B", "related_pin": "RESET_B", "timing_type": "non_seq_setup_rising",
             "data_edge": "fall", "value": 0.05}
    return {"detff": {"tt": {"tables": tables, "points": []}},
            "release": {cell: {"tt": {"entries": [entry]}} for cell in cs.RELEASE_CELLS}}


def test_json_has_the_shared_shape():
    slews = ([18.6 * PS, 516.36 * PS, 1263 * PS, 2507.4 * PS],) * 2
    out = cs.to_json(fake_result(), ["tt"], slews)
    assert out["index_1"] == [0.0186, 0.51636, 1.263, 2.5074]
    groups = out["fr_detff_1"]["tt"]
    assert sorted(groups) == ["hold_falling", "hold_rising", "setup_falling", "setup_rising"]
    table = groups["setup_falling"]["fall_constraint"]
    assert len(table) == 4 and all(len(row) == 4 for row in table)
    assert table[1][2] == pytest.approx((cs.ARCS.index(("setup", "falling", "fall")) + 3) * 1e-3)
    assert out["release"]["fr_c2r_1"]["tt"][0]["timing_type"] == "non_seq_setup_rising"


def test_report_names_its_generator_and_the_greatest():
    slews = ([18.6 * PS, 516.36 * PS, 1263 * PS, 2507.4 * PS],) * 2
    text = cs.report(fake_result(), {"fr_detff_1": "cells/fr_detff_1.spice"}, ["tt"], slews, [])
    assert text.startswith("# ") and "generated by fickle_ring/constraints.py" in text.splitlines()[0]
    assert "greatest hold: 13.0 ps at hold_falling fall" in text


# runs with ngspice

def test_missing_netlist_fails(tmp_path, capsys):
    code = cs.main(["--corner", "tt", "--netlists", str(tmp_path / "nokit"), "--build", str(tmp_path / "build"),
                    "--out", str(tmp_path / "out.json"), "--report", str(tmp_path / "report.txt")])
    assert code == 1 and "not found" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


@pytest.fixture(scope="module")
def session(tmp_path_factory, pdk_root):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    netlist = ROOT / "cells" / "fr_detff_1.spice"
    ports = ch.subcircuit_ports(netlist, cs.FLIP_FLOP)
    first = cs.detff_run(LINE, "setup", "rising", "rise", None, None, VDD, "session")
    opened = cs.Session(cs.deck(cs.FLIP_FLOP, netlist, ports, TT, first, "session test"),
                        tmp_path_factory.mktemp("session"), "session")
    yield opened
    opened.close()


def test_session_matches_the_recorded_reference(session, reference):
    delay = cs.reference_delay(session, LINE, "rising", "rise", VDD, "session")
    print(f"fresh reference {delay / PS:.2f} ps, recorded {reference / PS:.2f} ps")
    assert delay == pytest.approx(reference, abs=0.5 * PS)


def test_session_probe_either_side(session, reference):
    verdicts = []
    for offset in (16 * PS, -16 * PS):
        run = cs.detff_run(LINE, "setup", "rising", "rise", offset, reference, VDD, "session")
        verdicts.append(run.judge(cs.read_values(session.command(cs.run_lines(run)), run.keys, "session")))
    print(", ".join(item.note for item in verdicts))
    assert verdicts[0].passed and not verdicts[1].passed


def test_session_on_an_unknown_model_fails(tmp_path, pdk_root):
    netlist = ROOT / "tests" / "cases" / "characterise" / "unknown_model.spice"
    ports = ch.subcircuit_ports(netlist, "fr_c2_1")
    lines = ch.deck_head("fr_c2_1", netlist, ports, TT, "unknown model") + ["va a 0 0", "vb b 0 0", ".end"]
    with pytest.raises(cs.BenchError, match="unknown subckt"):
        opened = cs.Session("\n".join(lines) + "\n", tmp_path, "unknown")
        opened.command(["tran 10p 100p"])


def test_session_that_stops_fails(tmp_path, pdk_root):
    netlist = ROOT / "cells" / "fr_detff_1.spice"
    ports = ch.subcircuit_ports(netlist, cs.FLIP_FLOP)
    first = cs.detff_run(LINE, "setup", "rising", "rise", None, None, VDD, "stop")
    opened = cs.Session(cs.deck(cs.FLIP_FLOP, netlist, ports, TT, first, "stop test"), tmp_path, "stop")
    with pytest.raises(cs.BenchError, match="stopped|has stopped"):
        opened.command(["quit"])
    opened.close()
