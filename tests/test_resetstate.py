# Reset-state checks
from pathlib import Path

import pytest

from fickle_ring.resetstate import (DRIVE, MIN_TOGGLES, STAGES, ResetStateError, Watch,
                                    drive_faults, expected, input_ports, reset_faults,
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
    inputs = input_ports(broken_block("sample_clock"))
    assert drive_faults(inputs) == ["input sample_clk is not in the drive table and would float"]


def test_table_port_that_is_no_input_is_reported():
    faults = drive_faults(["fifo_reset_b", "in_data", "in_req", "ref_reset_b", "ring_reset_b"])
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
