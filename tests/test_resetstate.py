# Reset-state checks
from pathlib import Path

import pytest

from fickle_ring.resetstate import (DRIVE, MIN_RESTART, MIN_TOGGLES, STAGES, STALL_NS,
                                    ResetStateError, Watch, drive_faults, expected, firing_rule,
                                    input_ports, order_faults, reset_faults, restart_faults,
                                    stage_values)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "reset_state"
PATTERN = "1100" * 4


def test_block_inputs_match_the_table():
    inputs = input_ports(ROOT / "block" / "fr_trng" / "fr_trng.v")
    print(f"inputs of fr_trng: {inputs}")
    assert "in_data" in inputs
    assert inputs == sorted(DRIVE)
    assert drive_faults(inputs) == []


def test_undriven_input_is_reported(broken_block):
    inputs = input_ports(broken_block("undriven_input"))
    assert drive_faults(inputs) == ["input spare_enable is not in the drive table and would float"]


def test_table_port_that_is_no_input_is_reported():
    faults = drive_faults(["fifo_reset_b", "in_data", "in_req", "ref_reset_b", "ring_reset_b", "sample_clk"])
    assert faults == ["the drive table names out_ack, which is no input of the block"]


@pytest.mark.parametrize("case, reason", [
    ("garbled.v", "syntax error"),
    ("missing.v", "no such netlist"),
    ("other_module.v", "the module is fr_ring, not fr_trng"),
])
def test_unreadable_netlist_fails(case, reason):
    with pytest.raises(ResetStateError, match=reason):
        input_ports(CASES / case)


def test_reset_pattern():
    assert "".join(expected(stage) for stage in range(STAGES)) == PATTERN
    assert reset_faults(PATTERN) == []


@pytest.mark.parametrize("stage, value", [(9, "x"), (3, "z"), (4, "0"), (15, "1")])
def test_stage_off_the_pattern_fails(stage, value):
    values = PATTERN[:stage] + value + PATTERN[stage + 1:]
    assert reset_faults(values) == [f"ring[{stage}] = {value} (expected {PATTERN[stage]})"]


def test_stage_values_run_from_stage_0():
    # a [15:0] vector prints ring[15] first
    assert stage_values("0" * 15 + "1") == "1" + "0" * 15
    assert stage_values("X" + "0" * 14 + "Z") == "z" + "0" * 14 + "x"


@pytest.mark.parametrize("text", ["1100" * 3, "1100" * 5, ""])
def test_ring_of_wrong_width_fails(text):
    with pytest.raises(ResetStateError, match="bits, not 16"):
        stage_values(text)


def toggled(counts):
    """A watch whose stages toggled the given numbers of times."""
    values = list(PATTERN)
    watch = Watch(PATTERN)
    for step in range(max(counts)):
        for stage, count in enumerate(counts):
            if step < count:
                values[stage] = "01"[values[stage] == "0"]
        watch.record("".join(values), float(step))
    return watch


def test_toggles_at_the_limit_pass():
    watch = toggled([MIN_TOGGLES] * STAGES)
    assert watch.toggles == [MIN_TOGGLES] * STAGES
    assert watch.faults() == []


def test_one_toggle_short_fails():
    counts = [MIN_TOGGLES] * STAGES
    counts[5] -= 1
    assert toggled(counts).faults() == [f"ring[5] made {MIN_TOGGLES - 1} of the {MIN_TOGGLES} toggles needed"]


def test_stuck_ring_fails():
    watch = Watch(PATTERN)
    watch.record(PATTERN, 1.0)
    assert len(watch.faults()) == STAGES


def test_unknown_level_after_release_fails():
    watch = toggled([MIN_TOGGLES] * STAGES)
    values = watch.values
    watch.record(values[:7] + "z" + values[8:], 30.0)
    watch.record(values, 31.0)
    assert watch.faults() == ["ring[7] = z at 30.000 ns"]

    # leaving an unknown level is no toggle
    assert watch.toggles[7] == MIN_TOGGLES


def test_watch_of_wrong_width_fails():
    with pytest.raises(ResetStateError, match="15 stages, not 16"):
        Watch(PATTERN).record(PATTERN[:15], 1.0)


# stage order after release
LOCKSTEP = [quarter * 4 for quarter in ("0110", "0011", "1001", "1100")]


def changes(states, start=PATTERN):
    """Changes that take the ring from start through the given states, one nanosecond apart."""
    events = []
    for time_ns, state in enumerate(states, 1):
        events += [(float(time_ns), stage, level)
                   for stage, (before, level) in enumerate(zip(start, state)) if before != level]
        start = state
    return events


def one_by_one(stages, start=PATTERN):
    """Changes that fire the given stages in turn, one nanosecond apart."""
    levels = list(start)
    events = []
    for time_ns, stage in enumerate(stages, 1):
        levels[stage] = "01"[levels[stage] == "0"]
        events.append((float(time_ns), stage, levels[stage]))
    return events


def test_firing_rule_comes_from_the_logic():
    # a stage fires when F differs from Q and R equals Q
    assert firing_rule() == {(1, 0, 0), (0, 1, 1)}


def test_ring_cells_that_disagree_fail(tmp_path):
    table = (ROOT / "cells" / "logic.toml").read_text()
    changed = table.replace('rises = "F & !R & RESET_B"', 'rises = "F & R & RESET_B"')
    assert changed != table
    (tmp_path / "logic.toml").write_text(changed)
    with pytest.raises(ResetStateError, match="fire at different levels"):
        firing_rule(tmp_path / "logic.toml")


@pytest.mark.parametrize("text, reason", [
    (None, "not found"),
    ("[fr_strs_1\n", "Expected .]."),
    ('[fr_strs_1]\ninputs = ["F", "R"]\noutput = "Q"\nstate_node = "X"\nrises = "F & !R"\nfalls = "!F & R"\n',
     "fr_strsr_1 is not a state-holding cell"),
])
def test_missing_or_garbled_logic_fails(tmp_path, text, reason):
    path = tmp_path / "logic.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ResetStateError, match=reason):
        firing_rule(path)


def test_lockstep_ring_passes():
    events = changes(LOCKSTEP * 2)
    assert len(events) == 4 * STAGES
    assert order_faults(PATTERN, events) == []


def test_lockstep_from_another_phase_passes():
    start = LOCKSTEP[1]
    assert order_faults(start, changes(LOCKSTEP[2:] + LOCKSTEP, start)) == []


def test_single_firings_around_the_loop_pass():
    assert order_faults(PATTERN, one_by_one([0, 2, 1, 14, 15])) == []


def test_swapped_stages_fail():
    assert order_faults(PATTERN, one_by_one([0, 2, 1])) == []
    assert order_faults(PATTERN, one_by_one([0, 1, 2])) == [
        "ring[1] fired at 2.000 ns before ring[2] had followed it",
        "ring[2] fired at 3.000 ns ahead of ring[1]",
    ]


def test_stage_firing_twice_in_a_row_fails():
    faults = order_faults(PATTERN, one_by_one([2, 2]))
    assert faults[0] == "ring[2] fired at 2.000 ns ahead of ring[1] and before ring[3] had followed it"


def test_neighbours_firing_together_fail():
    events = one_by_one([2, 0, 1])
    assert order_faults(PATTERN, events) == []
    together = events[:2] + [(2.0, 1, "0")]
    assert order_faults(PATTERN, together) == ["ring[1] fired at 2.000 ns ahead of ring[0]"]


@pytest.mark.parametrize("stages, busiest, idlest", [
    ([0, 2, 1, 14, 15, 0], 0, 3),
    ([8, 10, 9, 6, 7, 8], 8, 0),
])
def test_counts_two_apart_fail(stages, busiest, idlest):
    events = one_by_one(stages)
    assert order_faults(PATTERN, events) == [f"ring[{busiest}] fired 2 times and ring[{idlest}] 0 times, "
                                             "more than 1 apart"]
    assert order_faults(PATTERN, events, spread=None) == []


def test_change_that_no_neighbour_explains_fails():
    # a rule under which a stage only rises
    faults = order_faults(PATTERN, one_by_one([0]), rule={(1, 0, 0)})
    assert faults == ["ring[0] fired at 1.000 ns against its own logic"]


def test_no_firing_fails():
    assert order_faults(PATTERN, []) == ["no stage fired after release"]


@pytest.mark.parametrize("events, reason", [
    (None, "not a list"),
    ("0 1 2", "not \\(time, stage, level\\)"),
    ([(1.0, 0)], "not \\(time, stage, level\\)"),
    ([("soon", 0, "0")], "not \\(time, stage, level\\)"),
    ([(float("nan"), 0, "0")], "at nan ns"),
    ([(1.0, 16, "0")], "names stage 16"),
    ([(1.0, -1, "0")], "names stage -1"),
    ([(1.0, "0", "0")], "names stage '0'"),
    ([(1.0, 0, "x")], "to 'x', not 0 or 1"),
    ([(2.0, 0, "0"), (1.0, 2, "1")], "comes after one at 2.000 ns"),
    ([(1.0, 1, "1")], "the level it already holds"),
])
def test_garbled_changes_fail(events, reason):
    with pytest.raises(ResetStateError, match=reason):
        order_faults(PATTERN, events)


@pytest.mark.parametrize("start", ["1100" * 3, "x" + PATTERN[1:], ""])
def test_garbled_start_fails(start):
    with pytest.raises(ResetStateError, match="not 16 levels of 0 or 1"):
        order_faults(start, one_by_one([0]))


def test_watch_keeps_the_changes_in_order():
    watch = Watch(PATTERN)
    for time_ns, state in enumerate(LOCKSTEP, 1):
        watch.record(state, float(time_ns))
    assert watch.changes == changes(LOCKSTEP)
    assert watch.order_faults() == []


def test_watch_with_an_unknown_stage_leaves_the_order_unjudged():
    watch = Watch(PATTERN)
    watch.record(LOCKSTEP[0][:5] + "x" + LOCKSTEP[0][6:], 1.0)
    assert watch.order_faults() == ["stage order not judged, because a stage was unknown"]


# restart after a stall
def test_restart_at_the_limit_passes():
    assert restart_faults([MIN_RESTART] * STAGES, 3) == []


def test_stage_one_short_of_a_restart_fails():
    fired = [MIN_RESTART + 4] * STAGES
    fired[5] = MIN_RESTART - 1
    assert restart_faults(fired, 3) == [f"ring[5] fired fewer than {MIN_RESTART} times in the "
                                        f"{STALL_NS} ns after ring[3] was let go"]


def test_stopped_ring_fails():
    assert restart_faults([0] * STAGES, 1) == [f"every stage fired fewer than {MIN_RESTART} times in the "
                                               f"{STALL_NS} ns after ring[1] was let go"]


@pytest.mark.parametrize("fired", [[], [MIN_RESTART] * (STAGES - 1)])
def test_counts_of_the_wrong_width_fail(fired):
    with pytest.raises(ResetStateError, match="not 16"):
        restart_faults(fired, 0)
