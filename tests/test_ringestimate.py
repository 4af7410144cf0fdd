# Ring frequency estimate tests
from pathlib import Path

import pytest

from fickle_ring import ROOT, netcompare
from fickle_ring.ringestimate import (KIT_LIBERTY, EstimateError, Stage, compare, estimate, main, measured_figure,
                                      ring_frequency, ring_stages, wire_capacitance)

CASES = Path(__file__).resolve().parent / "cases" / "ringestimate"


class FlatLibrary:
    """Liberty stand-in whose every table gives one value an arc."""

    def __init__(self, forward, reverse, transition=0.05):
        self.delays = {"F": forward, "R": reverse}
        self.transition = transition

    def table(self, cell, kind, related, name, slew, load, output="Y"):
        return self.delays[related] if name.startswith("cell_") else self.transition


def uniform_ring(count):
    return [Stage(f"ring_{index}", "fr_strs_1", f"q{(index - 1) % count}", f"q{(index + 1) % count}", f"q{index}")
            for index in range(count)]


# wire capacitance
def test_spef_totals_in_pf():
    totals = wire_capacitance(CASES / "ring4.spef")
    assert totals["ring[0]"] == pytest.approx(0.003)
    assert totals["ring[3]"] == pytest.approx(0.0015)


@pytest.mark.parametrize("case, reason", [
    ("garbled.spef", "'two' is not a number"),
    ("absent.spef", "no such SPEF file"),
])
def test_bad_spef_fails(case, reason):
    with pytest.raises(EstimateError, match=reason):
        wire_capacitance(CASES / case)


# ring order
def test_stages_follow_the_ring():
    order = ring_stages(netcompare.read(CASES / "ring4.v"))
    assert [stage.instance for stage in order] == ["ring_0", "ring_1", "ring_2", "ring_3"]


def test_fifo_stages_are_left_out():
    order = ring_stages(netcompare.read(ROOT / "block" / "fr_trng" / "fr_trng.v"))
    assert [stage.instance for stage in order] == [f"ring_{index}" for index in range(16)]


@pytest.mark.parametrize("case, reason", [
    ("open_ring.v", "Q drives no ring stage's F"),
    ("wrong_reverse.v", "ring_3: R is on ring\\[1\\]"),
])
def test_broken_ring_fails(case, reason):
    with pytest.raises(EstimateError, match=reason):
        ring_stages(netcompare.read(CASES / case))


# four firings a period, each the slower arc
@pytest.mark.parametrize("forward, reverse", [(0.10, 0.15), (0.15, 0.10)])
def test_slower_arc_sets_the_firing(forward, reverse):
    order = uniform_ring(16)
    loads = {stage.output: 0.01 for stage in order}
    assert estimate(order, FlatLibrary(forward, reverse), loads) == pytest.approx(0.6)


# comparison
@pytest.mark.parametrize("measured", [1000.0, 1240.0, 760.0])
def test_close_figure_passes(measured):
    assert compare(1000.0, measured) == []


@pytest.mark.parametrize("measured", [2000.0, 500.0, 1260.0, 740.0, 0.0])
def test_far_figure_fails(measured):
    assert compare(1000.0, measured)


# measured figure from signoff's table
def test_measured_figure_is_read():
    assert measured_figure(CASES / "values.csv", "ring_frequency", "tt") == pytest.approx(1500.5)


@pytest.mark.parametrize("case, corner, reason", [
    ("values.csv", "ff", "0 values of ring_frequency at ff"),
    ("values_garbled.csv", "tt", "is not a number"),
    ("values_absent.csv", "tt", "no such file"),
])
def test_bad_values_fail(case, corner, reason):
    with pytest.raises(EstimateError, match=reason):
        measured_figure(CASES / case, "ring_frequency", corner)


# whole run on the test ring, with the project's Liberty
def test_main_on_the_test_ring(capsys, pdk_root):
    liberty = ROOT / "lib" / "fickle_ring_tt.lib"
    estimate_mhz = ring_frequency(CASES / "ring4.v", liberty, Path(pdk_root) / KIT_LIBERTY, CASES / "ring4.spef")
    arguments = ["--netlist", str(CASES / "ring4.v"), "--spef", str(CASES / "ring4.spef"), "--liberty", str(liberty)]

    # a figure off by a factor of 2 either way must fail
    for measured in (2 * estimate_mhz, estimate_mhz / 2):
        with pytest.raises(SystemExit) as exit_info:
            main(arguments + ["--measured", str(measured)])
        assert exit_info.value.code == 1

    main(arguments + ["--measured", str(estimate_mhz)])
    assert "ringestimate: PASS" in capsys.readouterr().out


def test_main_without_spef_fails(pdk_root):
    with pytest.raises(SystemExit, match="no such SPEF file"):
        main(["--netlist", str(CASES / "ring4.v"), "--spef", str(CASES / "absent.spef"), "--measured", "1000"])


def test_main_with_missing_net_fails(pdk_root):
    with pytest.raises(SystemExit, match=r"ring\[2\] has no parasitics"):
        main(["--netlist", str(CASES / "ring4.v"), "--spef", str(CASES / "missing_net.spef"),
              "--measured", "1000"])
