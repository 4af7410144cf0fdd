# FIFO delay budget and cycle estimate tests
from pathlib import Path

import pytest

from fickle_ring import ROOT, netcompare
from fickle_ring.fifobudget import (BudgetError, Stage, budget, compare, corner_figures, cycle, fifo_stages, main,
                                    measured_cycle, minimum_reset_width, timing)

CASES = Path(__file__).resolve().parent / "cases" / "fifobudget"
BLOCK = ROOT / "block" / "fr_trng" / "fr_trng.v"


class FlatLibrary:
    """Liberty stand-in: a delay cell takes 100 ns a pF of its load, and every other arc one value."""

    def __init__(self, forward=0.1, reverse=0.12, clock_to_q=0.3, setup=(0.05, 0.05), hold=(0.08, 0.08), reset=0.2):
        self.delays = {"F": forward, "R": reverse, "CLK": clock_to_q, "RESET_B": reset}
        self.setup, self.hold = setup, hold

    def arc(self, cell, pin, related, edge, slew, load, timing_type="combinational"):
        if related == "A":
            return 100 * load, 0.05
        return self.delays[related], 0.05

    def constraint(self, cell, pin, related, timing_type, edge, data_slew, clock_slew):
        pair = self.setup if timing_type.startswith("setup") else self.hold
        return pair[edge == "fall"]


def pipeline(count, request_loads, ack_loads):
    """Stages with one delay cell a chain, whose loads set their delays."""
    stages = []
    for index in range(count):
        request = "out_req" if index == count - 1 else f"request_{index}"
        ack = "in_ack" if index == 0 else f"ack_{index}"
        stages.append(Stage(f"fifo_{index}", "in_req" if index == 0 else f"request_{index - 1}",
                            "out_ack" if index == count - 1 else f"ack_{index + 1}", f"stage_{index}",
                            request=[(f"fifo_{index}_request", "sg13g2_dlygate4sd3_1", request)],
                            ack=[(f"fifo_{index}_ack", "sg13g2_dlygate4sd2_1", ack)],
                            registers=[(f"fifo_{index}_bit_0", "d", f"data_{index}")]))
    loads = {f"stage_{index}": 0.02 for index in range(count)}
    loads |= {f"data_{index}": 0.01 for index in range(count)}
    loads |= {stage.request[0][2]: load for stage, load in zip(stages, request_loads)}
    loads |= {stage.ack[0][2]: load for stage, load in zip(stages, ack_loads)}
    return stages, loads


# structure
def test_block_fifo_is_found_in_order():
    stages = fifo_stages(netcompare.read(BLOCK))
    assert [stage.instance for stage in stages] == ["fifo_0", "fifo_1", "fifo_2", "fifo_3"]
    assert stages[0].forward == "in_req" and stages[-1].reverse == "out_ack"
    assert stages[0].ack[-1][2] == "in_ack" and stages[-1].request[-1][2] == "out_req"
    for stage in stages:
        assert len(stage.registers) == 4
        assert [master for _, master, _ in stage.request] == ["sg13g2_dlygate4sd3_1", "sg13g2_dlygate4sd1_1"]
        assert [master for _, master, _ in stage.ack] == ["sg13g2_dlygate4sd2_1"]


def broken(tmp_path, old, new):
    text = (CASES / "fifo2.v").read_text()
    assert old in text
    path = tmp_path / "broken.v"
    path.write_text(text.replace(old, new))
    return netcompare.read(path)


@pytest.mark.parametrize("old, new, reason", [
    (".X(fifo_ack_1)", ".X(fifo_ack_x)", "no stage input and no output port"),
    ("sg13g2_dlygate4sd2_1 fifo_0_ack (.A(fifo_stage[0])", "sg13g2_dlygate4sd2_1 fifo_0_ack (.A(fifo_stage[1])",
     "starts 1 delay chains"),
    (".R(fifo_ack_1), .RESET_B(fifo_reset_b)", ".R(fifo_ack_1), .RESET_B(in_req)",
     "ends on fifo_ack_1, which is no stage input"),
    (".D(fifo_data_0[1])", ".D(in_data[1])", "fifo_1_bit_1 of fifo_1 take D from outside fifo_0"),
    (".CLK(fifo_stage[1]), .Q(out_data[0])", ".CLK(in_req), .Q(out_data[0])", "clock 1 and 2 registers"),
    (".X(in_ack)", ".X(fifo_ack_x)", "no stage input and no output port"),
])
def test_broken_fifo_fails(tmp_path, old, new, reason):
    netlist = broken(tmp_path, old, new)
    with pytest.raises(BudgetError, match=reason):
        fifo_stages(netlist)


def test_no_fifo_fails():
    with pytest.raises(BudgetError, match="no fr_strsr_1 with RESET_B on fifo_reset_b"):
        fifo_stages(netcompare.read(ROOT / "tests" / "cases" / "ringestimate" / "ring4.v"))


# budget and cycle on flat tables
def test_cycle_is_the_handshake_loop():
    stages, loads = pipeline(3, [0.005] * 3, [0.002] * 3)
    result = timing(stages, FlatLibrary(), FlatLibrary(), loads)
    estimate, loop = cycle(result, 3)
    assert estimate == pytest.approx(0.5 + 0.1 + 0.2 + 0.12)
    assert loop.startswith("stages")


@pytest.mark.parametrize("request_loads, slowest", [([0.005, 0.007, 0.005], "stages 1 and 2"),
                                                     ([0.007, 0.005, 0.005], "stages 0 and 1")])
def test_slowest_loop_sets_the_cycle(request_loads, slowest):
    stages, loads = pipeline(3, request_loads, [0.002] * 3)
    estimate, loop = cycle(timing(stages, FlatLibrary(), FlatLibrary(), loads), 3)
    assert loop == slowest
    assert estimate == pytest.approx(0.7 + 0.1 + 0.2 + 0.12)


@pytest.mark.parametrize("request_loads, stage", [([0.004, 0.006, 0.005], 0), ([0.006, 0.004, 0.005], 1)])
def test_tightest_request_is_reported(request_loads, stage):
    stages, loads = pipeline(3, request_loads, [0.002] * 3)
    figures = budget(timing(stages, FlatLibrary(), FlatLibrary(), loads), 3)
    assert figures["request_margin"][0] == pytest.approx(0.4 - 0.3 - 0.05)
    assert figures["request_margin"][1][0] == stage


@pytest.mark.parametrize("ack_loads, stage", [([0.002, 0.0015, 0.002], 1), ([0.0015, 0.002, 0.002], 0)])
def test_tightest_acknowledge_is_reported(ack_loads, stage):
    stages, loads = pipeline(3, [0.005] * 3, ack_loads)
    figures = budget(timing(stages, FlatLibrary(), FlatLibrary(), loads), 3)
    assert figures["ack_margin"][0] == pytest.approx(0.15 - 0.08)
    assert figures["ack_margin"][1][0] == stage


@pytest.mark.parametrize("hold", [(0.08, 0.11), (0.11, 0.08)])
def test_longer_hold_of_either_data_edge_counts(hold):
    stages, loads = pipeline(3, [0.005] * 3, [0.002] * 3)
    figures = budget(timing(stages, FlatLibrary(hold=hold), FlatLibrary(), loads), 3)
    assert figures["hold"][0] == pytest.approx(0.11)
    assert figures["ack_margin"][0] == pytest.approx(0.2 - 0.11)


@pytest.mark.parametrize("setup", [(0.05, 0.09), (0.09, 0.05)])
def test_longer_setup_of_either_data_edge_counts(setup):
    stages, loads = pipeline(3, [0.005] * 3, [0.002] * 3)
    figures = budget(timing(stages, FlatLibrary(setup=setup), FlatLibrary(), loads), 3)
    assert figures["request_need"][0] == pytest.approx(0.3 + 0.09)


def test_reset_width():
    stages, loads = pipeline(3, [0.005, 0.006, 0.005], [0.002] * 3)
    figures = budget(timing(stages, FlatLibrary(reset=0.25), FlatLibrary(), loads), 3)
    need, width = minimum_reset_width(figures)
    assert need == pytest.approx(0.25 + 0.6)
    assert width == pytest.approx(1.7)


# comparison with the bench
@pytest.mark.parametrize("measured", [1000.0, 1290.0, 710.0])
def test_close_cycle_passes(measured):
    assert compare(1000.0, measured) == []


@pytest.mark.parametrize("measured", [2000.0, 500.0, 1310.0, 690.0])
def test_far_cycle_fails(measured):
    assert compare(1000.0, measured)


def test_cycle_is_read_from_the_post_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("fifo_words: consumer read 12 words\nerrors = 0\ncycle_ps = 1015.39\nlatency_ps = 2509\n")
    assert measured_cycle(log) == pytest.approx(1015.39)


@pytest.mark.parametrize("text, reason", [
    ("errors = 0\n", "printed 0 times"),
    ("cycle_ps = 1000\ncycle_ps = 1001\n", "printed 2 times"),
    ("cycle_ps = fast\n", "not a number"),
    ("cycle_ps = -5\n", "not a positive time"),
    ("cycle_ps = nan\n", "not a positive time"),
])
def test_bad_post_log_fails(tmp_path, text, reason):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(BudgetError, match=reason):
        measured_cycle(log)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(BudgetError, match="no such file"):
        measured_cycle(tmp_path / "post.log")


# the whole check on the two-stage case, with the project's and the kit's Liberty
def test_main_on_the_two_stage_case(capsys, pdk_root):
    netlist = netcompare.read(CASES / "fifo2.v")
    _, result, _ = corner_figures(netlist, fifo_stages(netlist), CASES / "fifo2.spef", "tt")
    estimate = 1000 * cycle(result, 2)[0]
    arguments = ["--netlist", str(CASES / "fifo2.v"), "--spef", str(CASES / "fifo2.spef")]

    # a cycle off by a factor of 2 either way must fail
    for measured in (2 * estimate, estimate / 2):
        with pytest.raises(SystemExit) as exit_info:
            main(arguments + ["--measured", str(measured)])
        assert exit_info.value.code == 1

    main(arguments + ["--measured", str(estimate)])
    out = capsys.readouterr().out
    assert "fifobudget: PASS" in out
    assert "minimum reset width" in out


def test_main_with_missing_net_fails(pdk_root):
    with pytest.raises(SystemExit, match=r"fifo_ack_1 has no parasitics"):
        main(["--netlist", str(CASES / "fifo2.v"), "--spef", str(CASES / "missing_net.spef"), "--measured", "1000"])


def test_main_with_missing_post_log_fails(tmp_path, pdk_root):
    with pytest.raises(SystemExit, match="no such file"):
        main(["--netlist", str(CASES / "fifo2.v"), "--spef", str(CASES / "fifo2.spef"),
              "--post-log", str(tmp_path / "post.log")])


def test_main_with_missing_liberty_fails(tmp_path, pdk_root):
    with pytest.raises(SystemExit, match="not found"):
        main(["--netlist", str(CASES / "fifo2.v"), "--spef", str(CASES / "fifo2.spef"),
              "--liberty", f"tt={tmp_path / 'absent.lib'}", "--measured", "1000"])


def test_main_with_garbled_spef_fails(pdk_root):
    with pytest.raises(SystemExit, match="'two' is not a number"):
        main(["--netlist", str(CASES / "fifo2.v"), "--spef", str(ROOT / "tests/cases/ringestimate/garbled.spef"),
              "--measured", "1000"])
