# SDF for Icarus Verilog
import json
import re
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import pytest

from fickle_ring.icarus import IcarusError, ports, simulate
from fickle_ring.sdf import SdfError, clean_file, kit_liberty, parse, write_block
from fickle_ring.verilog import interpolate, read_liberty, text

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sdf"
PAIR = CASES / "pair.v"
PAIR_SDC = CASES / "pair.sdc"
BLOCK_SDF = ROOT / "build" / "sdf"
BLOCK_NETLIST = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "fr_trng" / "base" / "6_final.v"

# the kit's Verilog models are compiled under `timescale 1ns/10ps
KIT_STEP_PS = 10


# post step on hand-written cases

@pytest.mark.parametrize("case, arcs", [("capture", "capture"), ("cond", "cond")])
def test_clean_case(tmp_path, case, arcs):
    out = tmp_path / f"{case}.sdf"
    counts = clean_file(CASES / f"{case}.sdf", CASES / f"{arcs}.arcs", out)
    print(f"{case}: {counts}")
    assert out.read_text() == (CASES / f"{case}_clean.sdf").read_text()


@pytest.mark.parametrize("case, arcs, reason", [
    ("swapped", "capture", "not in OpenSTA's order"),
    ("missing_clk_to_q", "capture", "has 1 IOPATH entries CLK -> Q, and OpenSTA has 2 arc sets"),
    ("no_typical", "capture", r"no typical value \(0.472::0.472\)"),
    ("garbled", "capture", "'0.4O6:0.406:0.406', which is no min:typ:max triple"),
    ("truncated", "capture", r"\(CELL is never closed"),
    ("keyword_instance", "capture", "'delay/CLK' is an SDF keyword to Icarus"),
    ("header_span", "capture", "VOLTAGE spans 1.080::1.320"),
    ("cond_only", "cond_only", "B1 -> Y has only COND entries"),
    ("cond_only", "cond", "has 2 IOPATH entries B1 -> Y, and OpenSTA has 3 arc sets"),
])
def test_bad_case_fails(tmp_path, case, arcs, reason):
    out = tmp_path / "out.sdf"
    with pytest.raises(SdfError, match=reason):
        clean_file(CASES / f"{case}.sdf", CASES / f"{arcs}.arcs", out)
    assert not out.exists()


# constructs that OpenSTA does not write and the post step does not read
@pytest.mark.parametrize("old, new, reason", [
    ("(ABSOLUTE", "(INCREMENT", r"\(INCREMENT ...\) in DELAY is not read"),
    ("(IOPATH CLK Q (0.422", "(IOPATH (posedge CLK) Q (0.422", "an edge on a port is not expected"),
    ("    (IOPATH CLK Q (0.422", "    (PATHPULSE CLK Q (0.1) (0.2))\n    (IOPATH CLK Q (0.422",
     r"\(PATHPULSE ...\) in ABSOLUTE is not read"),
    ("(INSTANCE capture)", "(INSTANCE capture\\[0\\])", r"'capture\\\[0\\\]' is escaped"),
    ("(TIMESCALE 1ns)", "(TIMESCALE 1 fortnight)", "cannot read the TIMESCALE"),
])
def test_unread_construct_fails(tmp_path, old, new, reason):
    text = (CASES / "capture.sdf").read_text()
    assert old in text
    case = tmp_path / "case.sdf"
    case.write_text(text.replace(old, new, 1))
    with pytest.raises(SdfError, match=reason):
        clean_file(case, CASES / "capture.arcs", tmp_path / "out.sdf")


@pytest.mark.parametrize("missing", ["sdf", "arcs"])
def test_missing_file_fails(tmp_path, missing):
    sdf = tmp_path / "none.sdf" if missing == "sdf" else CASES / "capture.sdf"
    arcs = tmp_path / "none.arcs" if missing == "arcs" else CASES / "capture.arcs"
    with pytest.raises(SdfError, match="not found"):
        clean_file(sdf, arcs, tmp_path / "out.sdf")


def test_garbled_arc_line_fails(tmp_path):
    arcs = tmp_path / "garbled.arcs"
    arcs.write_text((CASES / "capture.arcs").read_text().replace("rise>fall=4.06", "rise>fell=4.06"))
    with pytest.raises(SdfError, match="cannot read the arc 'rise>fell"):
        clean_file(CASES / "capture.sdf", arcs, tmp_path / "out.sdf")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.sdf"
    empty.write_text("")
    with pytest.raises(SdfError, match="empty file"):
        clean_file(empty, CASES / "capture.arcs", tmp_path / "out.sdf")


# The SDF gives 0.456 ns for the rising-edge rise, so OpenSTA's value may lie within half a
# unit of the last digit, 0.5 ps, and no further.
@pytest.mark.parametrize("value, passes", [("4.564996e-10", True), ("4.565004e-10", False),
                                           ("4.555004e-10", True), ("4.554996e-10", False)])
def test_rounding_limit(tmp_path, value, passes):
    arcs = tmp_path / "capture.arcs"
    arcs.write_text((CASES / "capture.arcs").read_text()
                    .replace("rise>rise=4.555098e-10,4.555098e-10", f"rise>rise={value},{value}"))
    if passes:
        clean_file(CASES / "capture.sdf", arcs, tmp_path / "out.sdf")
    else:
        with pytest.raises(SdfError, match="CLK -> Q rise is 0.456:0.456:0.456 ns"):
            clean_file(CASES / "capture.sdf", arcs, tmp_path / "out.sdf")


# writer

@pytest.mark.parametrize("netlist, top, sdc, reason", [
    ("unknown_cell.v", "unknown_cell", None, r"1 instances have no Liberty cell: gate \(fr_nothing_1\)"),
    ("pair.v", "sdf_pair", "unknown_port.sdc", "OpenSTA printed 1 messages.*port 'nothing' not found"),
    ("pair.v", "wrong_top", None, "link_design wrong_top"),
    ("garbled.sdf", "sdf_pair", None, "read_verilog.*syntax error"),
    ("none.v", "sdf_pair", None, "netlist not found"),
])
def test_writer_fails(tmp_path, netlist, top, sdc, reason):
    out = tmp_path / "out.sdf"
    with pytest.raises(SdfError, match=reason):
        write_block("tt", CASES / netlist, None, out, top=top, sdc=CASES / sdc if sdc else None)
    assert not out.exists()


def test_unknown_corner_fails():
    with pytest.raises(SdfError, match="unknown corner ff"):
        kit_liberty("ff")


def test_cell_type_must_match_the_arc_list(tmp_path):
    arcs = tmp_path / "capture.arcs"
    arcs.write_text((CASES / "capture.arcs").read_text().replace("\tfr_detff_1\t", "\tsg13g2_dfrbp_1\t"))
    with pytest.raises(SdfError, match="capture is a fr_detff_1 here and a sg13g2_dfrbp_1"):
        clean_file(CASES / "capture.sdf", arcs, tmp_path / "out.sdf")


# delays in Icarus

def sdc_value(command, target):
    """The value of one set_input_transition or set_load line of pair.sdc."""
    match = re.search(rf"^{command} (\S+) \[{target}\]$", PAIR_SDC.read_text(), re.M)
    assert match, f"pair.sdc has no {command} on {target}"
    return float(match.group(1))


def liberty_delays(corner, slew, load):
    """fr_detff_1 CLK-to-Q delays in ns from the library's Liberty, by CLK edge and Q edge."""
    library = read_liberty(ROOT / "lib" / f"fickle_ring_{corner}.lib")
    cell = next(group for group in library.get_groups("cell") if text(group.args[0]) == "fr_detff_1")
    pin = next(group for group in cell.get_groups("pin") if text(group.args[0]) == "Q")
    found = {}
    for timing in pin.get_groups("timing"):
        edge = {"rising_edge": "posedge", "falling_edge": "negedge"}.get(text(timing["timing_type"]))
        if edge is None:
            continue
        for table, out in (("cell_rise", "rise"), ("cell_fall", "fall")):
            group = timing.get_group(table)
            axes = [[float(value) for value in group.get_array(index)[0]] for index in ("index_1", "index_2")]
            found[f"{edge} {out}"] = interpolate(axes, group.get_array("values").tolist(), (slew, load))
    assert len(found) == 4, found
    return found


def sdf_delays(path):
    """{(instance, edge or '', port): (rise, fall) as written} of the IOPATH entries of an SDF."""
    found = {}
    for cell in parse(path.read_text(), path.name).lists("CELL"):
        words = cell.lists("INSTANCE")[0].words()
        for delay in cell.lists("DELAY"):
            for entry in delay.lists("ABSOLUTE")[0].lists("IOPATH"):
                start = entry.items[0]
                edge, port = (start.head, start.items[0]) if not isinstance(start, str) else ("", start)
                rise, fall = (value.head.split(":")[1] for value in entry.items[2:4])
                found[(words[0] if words else "", edge, port)] = (rise, fall)
    return found


def to_ps(value, step=1):
    """A written ns value in ps, rounded half up to the simulator's step."""
    return int((Decimal(value) * 1000 / step).quantize(Decimal(1), ROUND_HALF_UP)) * step


@pytest.fixture(scope="module", params=["tt", "ss"])
def pair(request, tmp_path_factory):
    corner = request.param
    folder = tmp_path_factory.mktemp(f"pair_{corner}")
    out = folder / f"sdf_pair_{corner}.sdf"
    write_block(corner, PAIR, None, out, top="sdf_pair", sdc=PAIR_SDC)
    return corner, out


def expected_delays(sdf):
    written = sdf_delays(sdf)
    cell = written[("delay_cell", "", "A")]
    expected = {"delay_cell rise": to_ps(cell[0], KIT_STEP_PS), "delay_cell fall": to_ps(cell[1], KIT_STEP_PS)}
    for edge in ("posedge", "negedge"):
        rise, fall = written[("capture", edge, "CLK")]
        expected[f"capture {edge} rise"] = to_ps(rise)
        expected[f"capture {edge} fall"] = to_ps(fall)
    return expected


def pair_liberty_delays(corner):
    slew, load = sdc_value("set_input_transition", "all_inputs"), sdc_value("set_load", "get_ports q")
    print(f"reading fr_detff_1 at {corner} at {slew} ns on CLK and {load} pF on Q")
    return liberty_delays(corner, slew, load)


def test_clock_to_q_is_the_liberty_value(pair):
    corner, sdf = pair
    wanted = pair_liberty_delays(corner)
    written = sdf_delays(sdf)
    for key, value in wanted.items():
        edge, out = key.split()
        line = written[("capture", edge, "CLK")]
        sdf_value = float(line[0] if out == "rise" else line[1])
        print(f"{corner} {key}: Liberty {value * 1e3:.2f} ps, SDF {sdf_value * 1e3:.0f} ps")
        assert abs(sdf_value - value) <= 0.0005 + 1e-9, key

    # the two edges must differ by more than the rounding, so that a swap shows
    for out in ("rise", "fall"):
        assert abs(wanted[f"posedge {out}"] - wanted[f"negedge {out}"]) > 0.002, out


def test_simulated_delays_are_the_sdf_values(pair, tmp_path):
    corner, sdf = pair
    expected = expected_delays(sdf)
    print(f"expected delays in ps: {expected}")

    # every CLK-to-Q delay that the testbench requires is the Liberty value within 0.5 ps
    for key, value in pair_liberty_delays(corner).items():
        assert abs(expected[f"capture {key}"] - value * 1e3) <= 0.5 + 1e-6, key

    verdicts = simulate(PAIR, "sdf_pair", "sdf_bench", tmp_path, sdf=sdf, corner=corner,
                        extra_env={"SDF_EXPECTED": json.dumps(expected)}, seconds=120)
    assert verdicts == {"delays": ("pass", "")}, verdicts


def test_raw_sdf_fails(pair, tmp_path):
    corner, sdf = pair
    raw = sdf.with_name(sdf.stem + ".raw.sdf")
    with pytest.raises(IcarusError) as caught:
        simulate(PAIR, "sdf_pair", "sdf_bench", tmp_path, sdf=raw, corner=corner,
                 extra_env={"SDF_EXPECTED": json.dumps(expected_delays(sdf))}, seconds=120)
    message = str(caught.value)
    print(message)
    assert "Chosen value not defined" in message and "TIMINGCHECK not supported" in message


# Icarus prints nothing on these two, so only the measured delays can catch them.
@pytest.mark.parametrize("change", ["collapsed", "swapped"])
def test_wrong_edges_are_caught(pair, tmp_path, change):
    corner, sdf = pair
    text = sdf.read_text()
    if change == "collapsed":
        broken = text.replace("(posedge CLK)", "CLK").replace("(negedge CLK)", "CLK")
    else:
        broken = text.replace("(posedge CLK)", "(edge CLK)").replace("(negedge CLK)", "(posedge CLK)") \
            .replace("(edge CLK)", "(negedge CLK)")
    assert broken != text
    wrong = tmp_path / f"{change}.sdf"
    wrong.write_text(broken)

    # run with the delays that the correct SDF gives
    expected = expected_delays(sdf)
    verdicts = simulate(PAIR, "sdf_pair", "sdf_bench", tmp_path, sdf=wrong, corner=corner,
                        extra_env={"SDF_EXPECTED": json.dumps(expected)}, seconds=120)
    status, message = verdicts["delays"]
    assert status == "failure", verdicts
    assert "capture negedge" in message


# runner checks

def test_unannotated_bit_fails(tmp_path):
    with pytest.raises(IcarusError, match="Could not insert intermodpath"):
        simulate(CASES / "partial_bus.v", "partial_bus", "sdf_idle_bench", tmp_path,
                 sdf=CASES / "partial_bus.sdf", seconds=60)


def test_compiler_warning_fails(tmp_path):
    with pytest.raises(IcarusError, match="iverilog warned on the design"):
        simulate(CASES / "width_warning.v", "width_warning", "sdf_idle_bench", tmp_path, seconds=60)


@pytest.mark.parametrize("missing", ["netlist", "sdf"])
def test_runner_missing_file_fails(tmp_path, missing):
    netlist = tmp_path / "none.v" if missing == "netlist" else PAIR
    sdf = tmp_path / "none.sdf" if missing == "sdf" else CASES / "capture_clean.sdf"
    with pytest.raises(IcarusError, match="not found"):
        simulate(netlist, "sdf_pair", "sdf_idle_bench", tmp_path, sdf=sdf, seconds=60)


def test_idle_run_without_sdf_passes(tmp_path):
    verdicts = simulate(PAIR, "sdf_pair", "sdf_idle_bench", tmp_path, seconds=60)
    assert verdicts == {"idle": ("pass", "")}, verdicts


# the routed block

def block_sdf(corner, kind=""):
    sdf = BLOCK_SDF / f"fr_trng_{corner}{kind}.sdf"
    for path in (BLOCK_NETLIST, sdf):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing; run 'make sdf' first")
    return sdf


def run_block(sdf, corner, folder):
    inputs = [name for name, direction, _ in ports(BLOCK_NETLIST, "fr_trng") if direction == "input"]
    return simulate(BLOCK_NETLIST, "fr_trng", "sdf_block_bench", folder, sdf=sdf, corner=corner,
                    extra_env={"BLOCK_INPUTS": json.dumps(inputs)}, seconds=300)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_block_sdf_is_clean(tmp_path, corner):
    verdicts = run_block(block_sdf(corner), corner, tmp_path)
    assert verdicts == {"release": ("pass", "")}, verdicts


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_block_raw_sdf_fails(tmp_path, corner):
    with pytest.raises(IcarusError) as caught:
        run_block(block_sdf(corner, ".raw"), corner, tmp_path)
    message = str(caught.value)
    print(message)
    assert "Chosen value not defined" in message and "TIMINGCHECK not supported" in message
