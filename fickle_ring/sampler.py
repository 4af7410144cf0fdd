"""Sampler figures of fr_trng"""

import argparse
import bisect
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from fickle_ring import ROOT, kitref

WAVEFORMS = "sampler.txt"
VECTORS = ("time", "v(xdut.sample_d)", "v(sample_clk)", "v(random_bit)")
CELL = "fr_detff_1"
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8
RAIL = 0.1
READ_BEFORE_NS = 0.02
CHECKS = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
TEMPLATE_VARIABLES = ("constrained_pin_transition", "related_pin_transition")


class SamplerError(RuntimeError):
    pass


@dataclass
class Crossing:
    time: float
    rising: bool
    slew: float | None


@dataclass
class Verdict:
    edge: Crossing
    bit: float
    level: bool
    blockers: list
    at_rail: bool
    mismatch: bool


# read the waveforms

def read_waveforms(path):
    """Time in ns and the D, CLK and random_bit voltages, from the deck's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise SamplerError(f"{path}: no waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or tuple(lines[0].split()) != VECTORS:
        found = " ".join(lines[0].split()) if lines else "nothing"
        raise SamplerError(f"{path}: the columns are '{found}', not '{' '.join(VECTORS)}'")

    columns = [[] for _ in VECTORS]
    for row, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(VECTORS):
            raise SamplerError(f"{path}:{row}: {len(words)} columns, not {len(VECTORS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SamplerError(f"{path}:{row}: '{line.strip()}' is not a row of numbers") from None
        if any(value != value or abs(value) == float("inf") for value in values):
            raise SamplerError(f"{path}:{row}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)

    times = [time * 1e9 for time in columns[0]]
    if len(times) < 2:
        raise SamplerError(f"{path}: {len(times)} rows of data")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SamplerError(f"{path}: time does not increase")
    return times, columns[1], columns[2], columns[3]


def value_at(times, values, time):
    """Linear interpolation of a waveform."""
    if not times[0] <= time <= times[-1]:
        raise SamplerError(f"{time:.4f} ns lies outside the waveforms ({times[0]:.4f} to {times[-1]:.4f} ns)")
    index = bisect.bisect_right(times, time) - 1
    if index >= len(times) - 1:
        return values[-1]
    fraction = (time - times[index]) / (times[index + 1] - times[index])
    return values[index] + fraction * (values[index + 1] - values[index])


def crossings(times, values, level):
    """(time, rising) of every crossing of a level, linearly interpolated."""
    found = []
    for index in range(len(times) - 1):
        before, after = values[index], values[index + 1]
        if (before < level) != (after < level):
            fraction = (level - before) / (after - before)
            found.append((times[index] + fraction * (times[index + 1] - times[index]), after > before))
    return found


def transitions(times, values, vdd):
    """Every 50 % crossing with its 20 to 80 % slew, or None where the waveform does not hold the whole ramp."""
    middles = crossings(times, values, MIDDLE * vdd)
    lowers = crossings(times, values, LOWER * vdd)
    uppers = crossings(times, values, UPPER * vdd)
    found = []
    for index, (time, rising) in enumerate(middles):
        previous = middles[index - 1][0] if index else times[0]
        following = middles[index + 1][0] if index + 1 < len(middles) else times[-1]

        # take the last crossing of the start level before this one and the first of the end level after it
        start = [at for at, up in (lowers if rising else uppers) if previous <= at <= time and up == rising]
        end = [at for at, up in (uppers if rising else lowers) if time <= at <= following and up == rising]
        slew = end[0] - start[-1] if start and end else None
        found.append(Crossing(time, rising, slew))
    return found


# read the constraints

@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def at(self, d_slew, clock_slew):
        """Bilinear interpolation, linear beyond the table's edges as in Liberty readers."""
        i, s = segment(self.index_1, d_slew)
        j, t = segment(self.index_2, clock_slew)
        return ((1 - s) * (1 - t) * self.values[i][j] + s * (1 - t) * self.values[i + 1][j]
                + (1 - s) * t * self.values[i][j + 1] + s * t * self.values[i + 1][j + 1])

    def largest(self):
        return max(abs(value) for row in self.values for value in row)


def segment(index, value):
    """(i, t) with value at fraction t from index[i] to index[i + 1]; t is outside 0 to 1 beyond the ends."""
    i = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    return i, (value - index[i]) / (index[i + 1] - index[i])


def read_constraints(path, vdd):
    """{(check, D rising): Table} of fr_detff_1's pin D against CLK, in ns."""
    try:
        library = kitref.read_liberty(path)
        if kitref.unquote(library.get("time_unit", "")) != "1ns":
            raise SamplerError(f"{path}: the time unit is not 1ns")
        nominal = kitref.number(library, "nom_voltage", path)
        if abs(nominal - vdd) > 1e-6:
            raise SamplerError(f"{path}: nom_voltage is {nominal:g} V, but the corner runs at {vdd:g} V")
        pin = kitref.group(kitref.group(library, "cell", CELL, path), "pin", "D", f"{path}: {CELL}")
    except kitref.KitrefError as error:
        raise SamplerError(str(error)) from None

    tables = {}
    for timing in pin.get_groups("timing"):
        check = kitref.unquote(timing.get("timing_type", ""))
        if check not in CHECKS:
            continue
        where = f"{path}: {CELL} pin D {check}"
        if kitref.unquote(timing.get("related_pin", "")) != "CLK":
            raise SamplerError(f"{where}: related to {kitref.unquote(timing.get('related_pin', ''))}, not CLK")
        for kind, rising in (("rise_constraint", True), ("fall_constraint", False)):
            if (check, rising) in tables:
                raise SamplerError(f"{where}: two {kind} tables")
            found = timing.get_groups(kind)
            if len(found) != 1:
                raise SamplerError(f"{where}: {len(found) or 'no'} {kind} tables")
            tables[check, rising] = read_table(library, found[0], f"{where} {kind}")

    missing = [f"{check} {'rise' if rising else 'fall'}_constraint"
               for check in CHECKS for rising in (True, False) if (check, rising) not in tables]
    if missing:
        raise SamplerError(f"{path}: {CELL} pin D has no {', '.join(missing)}")
    return tables


def read_table(library, table, where):
    name = table.args[0] if table.args else None
    templates = library.get_groups("lu_table_template", name)
    if len(templates) != 1:
        raise SamplerError(f"{where}: no table template {name}")
    variables = tuple(kitref.unquote(templates[0].get(key, "")) for key in ("variable_1", "variable_2"))
    if variables != TEMPLATE_VARIABLES:
        raise SamplerError(f"{where}: template {name} is indexed by {', '.join(variables)}")
    try:
        index = [[float(value) for value in (table if table.get(key) is not None else templates[0])
                  .get_array(key).flatten()] for key in ("index_1", "index_2")]
        values = table.get_array("values").tolist()
    except (ValueError, TypeError, AttributeError) as error:
        raise SamplerError(f"{where}: cannot read the table ({error})") from None
    if len(values) != len(index[0]) or any(len(row) != len(index[1]) for row in values):
        raise SamplerError(f"{where}: the values do not fill the {len(index[0])}x{len(index[1])} index")
    if any(len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])) for axis in index):
        raise SamplerError(f"{where}: an index does not rise over at least two points")
    return Table(index[0], index[1], values)


# judge every edge

def window(tables, clock, data):
    """(earliest, latest) time at which a D crossing disturbs the capture at this clock edge.

    The window always holds the edge itself. A negative setup or hold lets D move after or
    before the edge and still be captured as the new or the old level, and then the level
    that D had at the edge is not the one captured.
    """
    kind = "rising" if clock.rising else "falling"
    setup = tables[f"setup_{kind}", data.rising].at(data.slew, clock.slew)
    hold = tables[f"hold_{kind}", data.rising].at(data.slew, clock.slew)
    return clock.time - max(setup, 0.0), clock.time + max(hold, 0.0)


def judge(times, d, clock, bit, vdd, tables, edges):
    """A Verdict for each of the first 'edges' sample_clk edges."""
    clocks = transitions(times, clock, vdd)
    if len(clocks) != edges + 1:
        raise SamplerError(f"sample_clk has {len(clocks)} edges, not the {edges} judged and one to end the last")
    data = transitions(times, d, vdd)

    # Look for D crossings within twice the largest constraint of the tables, which leaves
    # room for slews beyond the tables' ends.
    reach = 2 * max(table.largest() for table in tables.values())

    verdicts = []
    for count, (edge, following) in enumerate(zip(clocks, clocks[1:])):
        if edge.slew is None:
            raise SamplerError(f"sample_clk edge {count} at {edge.time:.4f} ns has no complete 20 to 80 % ramp")
        read = following.time - READ_BEFORE_NS
        if read <= edge.time:
            raise SamplerError(f"sample_clk edges {count} and {count + 1} are closer than {READ_BEFORE_NS} ns")

        # find the D crossings inside this edge's window
        blockers = []
        for crossing in data:
            if abs(crossing.time - edge.time) > reach:
                continue
            if crossing.slew is None:
                raise SamplerError(f"the D crossing at {crossing.time:.4f} ns near edge {count} has no "
                                   f"complete 20 to 80 % ramp")
            earliest, latest = window(tables, edge, crossing)
            if earliest < crossing.time < latest or crossing.time == edge.time:
                blockers.append(crossing)

        # read random_bit before the next edge
        level = value_at(times, d, edge.time) >= MIDDLE * vdd
        value = value_at(times, bit, read)
        at_rail = value <= RAIL * vdd or value >= (1 - RAIL) * vdd
        wrong = not blockers and (value >= MIDDLE * vdd) != level
        verdicts.append(Verdict(edge, value, level, blockers, at_rail, not at_rail or wrong))
    return verdicts


def summary(verdicts):
    """(mismatches, judged); fails where the run cannot show the sampler's capture."""
    judged = [verdict for verdict in verdicts if not verdict.blockers]
    if 2 * len(judged) < len(verdicts):
        raise SamplerError(f"only {len(judged)} of {len(verdicts)} edges are judged, fewer than half")
    for rising in (True, False):
        if not any(verdict.edge.rising == rising for verdict in judged):
            raise SamplerError(f"no {'rising' if rising else 'falling'} sample_clk edge is judged")
    for level in (True, False):
        if not any(verdict.level == level for verdict in judged):
            raise SamplerError(f"no judged edge finds D at {int(level)}, so the ring did not move the sampler")
    return sum(verdict.mismatch for verdict in verdicts), len(judged)


def describe(count, verdict):
    edge = verdict.edge
    if verdict.at_rail:
        what = f"random_bit is {verdict.bit:.3f} V where D was {int(verdict.level)}"
    else:
        what = f"random_bit is {verdict.bit:.3f} V, off the rails"
    return f"sampler: edge {count} ({'rising' if edge.rising else 'falling'} at {edge.time:.4f} ns): {what}"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SamplerError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the sampler's mismatches in a sampler bench run.")
    parser.add_argument("--edges", type=int, required=True, help="sample_clk edges that the deck judges")
    parser.add_argument("--waveforms", type=Path, help="wrdata file, by default sampler.txt in $SIGNOFF_DIR")
    parser.add_argument("--liberty", type=Path, help="Liberty file, by default lib/fickle_ring_$SIGNOFF_CORNER.lib")
    arguments = parser.parse_args(argv)

    try:
        corner = environment("SIGNOFF_CORNER")
        try:
            vdd = float(environment("SIGNOFF_VDD"))
        except ValueError:
            raise SamplerError(f"SIGNOFF_VDD is '{os.environ['SIGNOFF_VDD']}', not a number") from None
        waveforms = arguments.waveforms or Path(environment("SIGNOFF_DIR")) / WAVEFORMS
        liberty = arguments.liberty or ROOT / "lib" / f"fickle_ring_{corner}.lib"
        if not liberty.is_file():
            raise SamplerError(f"{liberty}: no Liberty file for corner {corner}")

        # read the run and the corner's constraints
        print(f"sampler: corner {corner} at {vdd:g} V, constraints from {liberty}")
        tables = read_constraints(liberty, vdd)
        times, d, clock, bit = read_waveforms(waveforms)
        print(f"sampler: {len(times)} points from {times[0]:.3f} to {times[-1]:.3f} ns in {waveforms}")

        # judge the edges
        verdicts = judge(times, d, clock, bit, vdd, tables, arguments.edges)
        for count, verdict in enumerate(verdicts):
            if verdict.mismatch:
                print(describe(count, verdict))
        mismatches, judged = summary(verdicts)
    except SamplerError as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1

    print(f"sampler: {len(verdicts)} edges, {judged} judged, {len(verdicts) - judged} with D moving "
          f"inside setup and hold")
    print(f"mismatches = {mismatches}")
    print(f"judged = {judged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
