# Sampler post step
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from fickle_ring import sampler
from fickle_ring.sampler import Crossing, SamplerError, judge, read_constraints, read_waveforms, window

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "sampler"
WINDOWS = CASES / "windows.lib"
VDD = 1.2
RAMP = 0.05

# setup and hold of windows.lib by clock edge and D edge, in ns
FLAT = {
    (True, True): (0.040, 0.050),
    (True, False): (0.030, 0.020),
    (False, True): (0.035, 0.025),
    (False, False): (-0.010, 0.060),
}


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise ValueError(f"{time} ns is outside the breakpoints")


def render(signals, path):
    """Write breakpoint lists of D, sample_clk and random_bit as the deck's wrdata file."""
    times = sorted({time for points in signals for time, _ in points})
    rows = [" ".join(sampler.VECTORS)]
    rows += [" ".join(f"{value:.9e}" for value in (time * 1e-9, *(value_at(points, time) for points in signals)))
             for time in times]
    path.write_text("\n".join(rows) + "\n")
    return path


def ramps(points):
    """(50 % time, rising) of every ramp between breakpoints."""
    return [((t0 + t1) / 2, v1 > v0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1 and
            min(v0, v1) < VDD / 2 < max(v0, v1)]


def by_hand(case):
    """(mismatches, judged) from the case's crossing times and the flat windows."""
    clocks, data = ramps(case["clock"]), ramps(case["d"])
    mismatches = judged = 0
    for (time, rising), (following, _) in zip(clocks, clocks[1:]):
        level = sum(1 for at, _ in data if at < time) % 2 == 1
        bit = value_at(case["random_bit"], following - sampler.READ_BEFORE_NS)
        steady = True
        for at, up in data:
            setup, hold = FLAT[rising, up]
            if at == time or time - max(setup, 0) < at < time + max(hold, 0):
                steady = False
        at_rail = bit <= 0.1 * VDD or bit >= 0.9 * VDD
        judged += steady
        mismatches += not at_rail or steady and (bit > VDD / 2) != level
    return mismatches, judged


def run_post(capsys, monkeypatch, waveforms, edges, liberty=WINDOWS):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = sampler.main(["--edges", str(edges), "--waveforms", str(waveforms), "--liberty", str(liberty)])
    output = capsys.readouterr()
    print(output.out, output.err)
    return code, output.out, output.err


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(mismatches|judged) = (\d+)$", text, re.M)}


@pytest.fixture
def stretch():
    return tomllib.loads((CASES / "stretch.toml").read_text())


# the hand-written stretch

def test_stretch_by_hand(stretch):
    assert by_hand(stretch) == (stretch["mismatches"], stretch["judged"])


def test_stretch_post_step(tmp_path, capsys, monkeypatch, stretch):
    waveforms = render([stretch["d"], stretch["clock"], stretch["random_bit"]], tmp_path / "sampler.txt")
    code, out, _ = run_post(capsys, monkeypatch, waveforms, stretch["edges"])
    assert code == 0
    assert figures(out) == {"mismatches": stretch["mismatches"], "judged": stretch["judged"]}
    assert "edge 2 (rising at 3.0000 ns): random_bit is 0.000 V where D was 1" in out
    assert "edge 4 (rising at 5.0000 ns): random_bit is 0.600 V, off the rails" in out


# Each case is a patch on a copy of fickle_ring/sampler.py, which must change the stretch's
# figures or fail.
@pytest.mark.parametrize("case", ["wrong_edge", "wrong_polarity", "early_read", "no_edge", "no_window"])
def test_broken_post_step_is_caught(tmp_path, stretch, case):
    if not shutil.which("patch"):
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "sampler.py"
    patch = CASES / f"post_{case}.patch"
    result = subprocess.run(["patch", "--fuzz=0", "--no-backup-if-mismatch", "-o", str(copy),
                             str(ROOT / "fickle_ring" / "sampler.py"), str(patch)], capture_output=True, text=True)
    assert result.returncode == 0, f"{patch.name} no longer applies:\n{result.stdout}{result.stderr}"

    waveforms = render([stretch["d"], stretch["clock"], stretch["random_bit"]], tmp_path / "sampler.txt")
    environment = os.environ | {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": str(VDD), "PYTHONPATH": str(ROOT)}
    run = subprocess.run([sys.executable, str(copy), "--edges", str(stretch["edges"]), "--waveforms", str(waveforms),
                          "--liberty", str(WINDOWS)], capture_output=True, text=True, env=environment, timeout=60)
    print(run.stdout, run.stderr)
    found = figures(run.stdout)
    print(f"{case}: exit {run.returncode}, {found}, by hand {by_hand(stretch)}")
    assert run.returncode != 0 or (found["mismatches"], found["judged"]) != by_hand(stretch)


# windows, with one D crossing near the middle edge of a short run

def edge_run(folder, clock_rising, data_rising, offset):
    """Verdict of edge 2 of five, with one D crossing offset ns from it."""
    low, high = (0, VDD) if clock_rising else (VDD, 0)
    clock = [[0, low]]
    for count, time in enumerate([1.0, 2.0, 3.0, 4.0, 5.0, 6.0]):
        before, after = (low, high) if count % 2 == 0 else (high, low)
        clock += [[time - RAMP / 2, before], [time + RAMP / 2, after]]
    clock.append([6.1, clock[-1][1]])
    before, after = (0, VDD) if data_rising else (VDD, 0)
    at = 3.0 + offset
    d = [[0, before], [at - RAMP / 2, before], [at + RAMP / 2, after], [6.1, after]]
    bit = [[0, 0], [6.1, 0]]
    times, *values = read_waveforms(render([d, clock, bit], folder / "edge.txt"))
    verdict = judge(times, *values, VDD, read_constraints(WINDOWS, VDD), 5)[2]
    assert verdict.edge.rising == clock_rising
    return verdict


@pytest.mark.parametrize("clock_rising, data_rising, offset, steady", [
    # rising CLK, D rising: setup 40 ps, hold 50 ps
    (True, True, -0.041, True), (True, True, -0.039, False), (True, True, 0.049, False), (True, True, 0.051, True),
    # rising CLK, D falling: setup 30 ps, hold 20 ps
    (True, False, -0.031, True), (True, False, -0.029, False), (True, False, 0.019, False), (True, False, 0.021, True),
    # falling CLK, D rising: setup 35 ps, hold 25 ps
    (False, True, -0.036, True), (False, True, -0.034, False), (False, True, 0.024, False), (False, True, 0.026, True),
    # falling CLK, D falling: setup -10 ps, so the window starts at the edge; hold 60 ps
    (False, False, -0.001, True), (False, False, 0.0, False), (False, False, 0.001, False),
    (False, False, 0.059, False), (False, False, 0.061, True),
])
def test_window_edges(tmp_path, clock_rising, data_rising, offset, steady):
    verdict = edge_run(tmp_path, clock_rising, data_rising, offset)
    assert (not verdict.blockers) == steady
    if steady:
        assert verdict.level == (data_rising if offset < 0 else not data_rising)


def test_negative_setup_and_hold_keep_the_edge_inside():
    tables = read_constraints(WINDOWS, VDD)
    clock = Crossing(2.0, False, 0.03)
    assert window(tables, clock, Crossing(2.0, False, 0.03)) == pytest.approx((2.0, 2.06))
    assert window(tables, clock, Crossing(2.0, True, 0.03)) == pytest.approx((1.965, 2.025))


# rails

@pytest.mark.parametrize("volts, at_rail", [(0.119, True), (0.121, False), (1.079, False), (1.081, True)])
def test_rail_limits(tmp_path, volts, at_rail):
    clock = [[0, 0], [0.975, 0], [1.025, VDD], [1.975, VDD], [2.025, 0], [2.5, 0]]
    d = [[0, 0], [0.475, 0], [0.525, VDD], [2.5, VDD]]
    bit = [[0, 0], [1.4, 0], [1.45, volts], [2.5, volts]]
    times, *values = read_waveforms(render([d, clock, bit], tmp_path / "rail.txt"))
    verdict = judge(times, *values, VDD, read_constraints(WINDOWS, VDD), 1)[0]
    assert verdict.at_rail == at_rail
    assert verdict.mismatch == (not at_rail or volts < VDD / 2)


# interpolation in the project's own Liberty

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_tables(corner):
    vdd = {"tt": 1.2, "ss": 1.08}[corner]
    tables = read_constraints(ROOT / "lib" / f"fickle_ring_{corner}.lib", vdd)
    assert len(tables) == 8
    table = tables["hold_falling", False]
    assert table.at(table.index_1[1], table.index_2[2]) == pytest.approx(table.values[1][2])
    middle = table.at((table.index_1[0] + table.index_1[1]) / 2, table.index_2[0])
    assert middle == pytest.approx((table.values[0][0] + table.values[1][0]) / 2)

    # linear beyond the fastest slew
    step = table.index_1[1] - table.index_1[0]
    below = table.at(table.index_1[0] - step / 10, table.index_2[0])
    assert below == pytest.approx(table.values[0][0] - (table.values[1][0] - table.values[0][0]) / 10)


def test_corner_supply_must_match_the_liberty():
    with pytest.raises(SamplerError, match="nom_voltage is 1.2 V, but the corner runs at 1.08 V"):
        read_constraints(ROOT / "lib" / "fickle_ring_tt.lib", 1.08)


# runs that must fail

def busy_d(clocks, after_edges, extra):
    """D crossing 10 ps after the listed edges, and at the extra times."""
    times = sorted([clocks[edge][0] + 0.01 for edge in after_edges] + extra)
    d, level = [[0, 0]], 0
    for time in times:
        d += [[time - RAMP / 2, level], [time + RAMP / 2, VDD - level]]
        level = VDD - level
    return d + [[7.05, level]]


@pytest.mark.parametrize("after_edges, extra, judged", [
    ([0, 1, 2], [4.5], 3),
    ([0, 1, 2, 3], [5.5], None),
])
def test_half_the_edges_must_be_judged(tmp_path, capsys, monkeypatch, stretch, after_edges, extra, judged):
    d = busy_d(ramps(stretch["clock"]), after_edges, extra)
    path = render([d, stretch["clock"], stretch["random_bit"]], tmp_path / "sampler.txt")
    code, out, err = run_post(capsys, monkeypatch, path, stretch["edges"])
    if judged is None:
        assert code == 1 and "only 2 of 6 edges are judged, fewer than half" in err
    else:
        assert code == 0 and figures(out)["judged"] == judged


@pytest.mark.parametrize("d, message", [
    ([[0, VDD], [7.05, VDD]], "no judged edge finds D at 0"),
    ([[0, 0], [7.05, 0]], "no judged edge finds D at 1"),
    ([[0, 0], [0.475, 0], [0.525, VDD], [2.99, VDD], [3.01, 0.4], [3.03, VDD], [7.05, VDD]],
     "the D crossing at 3.0050 ns near edge 2 has no complete 20 to 80 % ramp"),
])
def test_runs_that_show_nothing_fail(tmp_path, capsys, monkeypatch, stretch, d, message):
    path = render([d, stretch["clock"], stretch["random_bit"]], tmp_path / "sampler.txt")
    code, _, err = run_post(capsys, monkeypatch, path, stretch["edges"])
    assert code == 1 and message in err


@pytest.mark.parametrize("edges", [5, 7])
def test_wrong_edge_count_fails(tmp_path, capsys, monkeypatch, stretch, edges):
    path = render([stretch["d"], stretch["clock"], stretch["random_bit"]], tmp_path / "sampler.txt")
    code, _, err = run_post(capsys, monkeypatch, path, edges)
    assert code == 1 and f"sample_clk has 7 edges, not the {edges} judged and one to end the last" in err


def test_clock_edge_without_a_whole_ramp_fails(tmp_path, capsys, monkeypatch, stretch):
    clock = [[0, 0], [0.975, 0], [1.0, 0.7], [1.975, 0.7], [2.025, 0]] + stretch["clock"][5:]
    path = render([stretch["d"], clock, stretch["random_bit"]], tmp_path / "sampler.txt")
    code, _, err = run_post(capsys, monkeypatch, path, stretch["edges"])
    assert code == 1 and "sample_clk edge 0 at" in err and "has no complete 20 to 80 % ramp" in err


@pytest.mark.parametrize("change, message", [
    ("missing", "no Liberty file for corner tt"),
    ("garbled", "cannot parse the Liberty"),
    ("no_hold_falling", "has no hold_falling rise_constraint, hold_falling fall_constraint"),
    ("other_related_pin", "related to D2, not CLK"),
    ("short_values", "the values do not fill the 2x2 index"),
])
def test_bad_liberty_fails(tmp_path, capsys, monkeypatch, stretch, change, message):
    text = WINDOWS.read_text()
    liberty = tmp_path / "windows.lib"
    if change == "garbled":
        liberty.write_text(text.replace("cell (fr_detff_1) {", "cell (fr_detff_1) {{"))
    elif change == "no_hold_falling":
        lines = text.splitlines(keepends=True)
        start = lines.index("        timing_type : hold_falling;\n") - 2
        end = lines.index("      }\n", start)
        liberty.write_text("".join(lines[:start] + lines[end + 1:]))
    elif change == "other_related_pin":
        liberty.write_text(text.replace('related_pin : "CLK";', 'related_pin : "D2";', 1))
    elif change == "short_values":
        liberty.write_text(text.replace('values ("0.04, 0.04", "0.04, 0.04");', 'values ("0.04, 0.04");'))
    path = render([stretch["d"], stretch["clock"], stretch["random_bit"]], tmp_path / "sampler.txt")
    code, _, err = run_post(capsys, monkeypatch, path, stretch["edges"], liberty=liberty)
    assert code == 1 and message in err


@pytest.mark.parametrize("change, message", [
    ("missing", "no waveform file"),
    ("empty", "the columns are 'nothing'"),
    ("ring_stage", "the columns are 'time v(xdut.ring_8) v(sample_clk) v(random_bit)'"),
    ("short_row", "3 columns, not 4"),
    ("word", "is not a row of numbers"),
    ("nan", "a value is not finite"),
    ("backwards", "time does not increase"),
])
def test_garbled_waveforms_fail(tmp_path, capsys, monkeypatch, stretch, change, message):
    path = render([stretch["d"], stretch["clock"], stretch["random_bit"]], tmp_path / "sampler.txt")
    lines = path.read_text().splitlines()
    if change == "missing":
        path.unlink()
    elif change == "empty":
        path.write_text("")
    elif change == "ring_stage":
        path.write_text("\n".join([lines[0].replace("v(xdut.sample_d)", "v(xdut.ring_8)")] + lines[1:]))
    elif change == "short_row":
        path.write_text("\n".join(lines[:9] + [" ".join(lines[9].split()[:3])] + lines[10:]))
    elif change == "word":
        path.write_text("\n".join(lines[:9] + [lines[9].replace(lines[9].split()[2], "garbled")] + lines[10:]))
    elif change == "nan":
        path.write_text("\n".join(lines[:9] + [lines[9].replace(lines[9].split()[2], "nan")] + lines[10:]))
    elif change == "backwards":
        path.write_text("\n".join(lines[:9] + [lines[10], lines[9]] + lines[11:]))
    code, _, err = run_post(capsys, monkeypatch, path, stretch["edges"])
    assert code == 1 and message in err


@pytest.mark.parametrize("setting, message", [
    ({"SIGNOFF_CORNER": None}, "SIGNOFF_CORNER is not set"),
    ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_VDD": "high"}, "SIGNOFF_VDD is 'high', not a number"),
    ({"SIGNOFF_CORNER": "ff"}, "no Liberty file for corner ff"),
    ({"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.2"}, "nom_voltage is 1.08 V, but the corner runs at 1.2 V"),
])
def test_corner_settings_fail(tmp_path, capsys, monkeypatch, stretch, setting, message):
    path = render([stretch["d"], stretch["clock"], stretch["random_bit"]], tmp_path / "sampler.txt")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    for name, value in setting.items():
        if value is None:
            monkeypatch.delenv(name)
        else:
            monkeypatch.setenv(name, value)
    code = sampler.main(["--edges", str(stretch["edges"]), "--waveforms", str(path)])
    err = capsys.readouterr().err
    print(err)
    assert code == 1 and message in err


@pytest.mark.parametrize("spacing, fails", [(0.019, True), (0.021, False)])
def test_edges_closer_than_the_read_fail(tmp_path, spacing, fails):
    ramp = 0.005
    clock = [[0, 0], [1.0 - ramp / 2, 0], [1.0 + ramp / 2, VDD], [1.0 + spacing - ramp / 2, VDD],
             [1.0 + spacing + ramp / 2, 0], [1.1, 0]]
    d = [[0, 0], [1.1, 0]]
    times, *values = read_waveforms(render([d, clock, d], tmp_path / "close.txt"))
    if fails:
        with pytest.raises(SamplerError, match="sample_clk edges 0 and 1 are closer than 0.02 ns"):
            judge(times, *values, VDD, read_constraints(WINDOWS, VDD), 1)
    else:
        assert len(judge(times, *values, VDD, read_constraints(WINDOWS, VDD), 1)) == 1
