"""Setup, hold and release-window bench."""

import argparse
import concurrent.futures
import itertools
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from fickle_ring import ROOT, logic
from fickle_ring import characterise as ch

FLIP_FLOP = "fr_detff_1"
RELEASE_CELLS = ("fr_c2r_1", "fr_strsr_1", "fr_strss_1", "fr_c2s_1")
CONTROLS = ("RESET_B", "SET_B")

# bound the verdicts
LIMIT = 0.10
NEAR = 0.02
SHORT = 0.30

# size the searches
LOAD = 23.4e-15
HALF_WIDTH = 16e-12
STEPS = 6
WIDENINGS = 6

# space the edges
QUICK_SLEW = 50e-12
AFTER_PREVIOUS = 0.5e-9
SETTLED = 0.5e-9
SETTLE = 1e-9

# Stop a run that ngspice never answers. Searches are limited by count, and this only
# catches a hung process.
RUN_TIMEOUT = 300

CHECKS = ("setup", "hold")
CLOCK_EDGES = ("rising", "falling")
DATA_EDGES = ("rise", "fall")
ARCS = tuple(itertools.product(CHECKS, CLOCK_EDGES, DATA_EDGES))


class BenchError(RuntimeError):
    pass


class MeasureError(BenchError):
    pass


class SearchError(BenchError):
    pass


# read the kit's grid

def constraint_grid(corner, path=None):
    """D and CLK slews of the kit's CONSTRAINT_4x4 template, in seconds."""
    path, library = ch.kit_liberty(corner, path, BenchError)
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    template = templates.get("CONSTRAINT_4x4")
    if template is None:
        raise BenchError(f"{path}: no template CONSTRAINT_4x4")
    variables = (str(template.get("variable_1")), str(template.get("variable_2")))
    if variables != ("constrained_pin_transition", "related_pin_transition"):
        raise BenchError(f"{path}: CONSTRAINT_4x4 is indexed by {variables}")

    def index(key):
        text = template.get(key)
        if text is None:
            raise BenchError(f"{path}: CONSTRAINT_4x4 has no {key}")
        return [float(word) * 1e-9 for word in str(text[0] if isinstance(text, list) else text).strip('"').split(",")]

    return index("index_1"), index("index_2")


# read ngspice results

RESULT = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*$")
FAILED = re.compile(r"^meas\s+\w+\s+(\w+)\b.*\bfailed!?$", re.I)
TROUBLE = re.compile(r"\berror\b|failed|no such vector|could not find|aborted|too small|singular", re.I)
PROMPT = re.compile(r"^ngspice \d+ ->")
OUT_OF_INTERVAL = re.compile(r"^error: measure\s+\w+\s+.*: out of interval$", re.I)


def read_values(text, keys, where):
    """Measured values by name; a failed measure reads as None, a missing or garbled one fails."""
    values, failed = {}, set()
    for line in text.splitlines():
        line = line.strip()
        if not line or PROMPT.match(line):
            continue
        match = FAILED.match(line)
        if match:
            failed.add(match.group(1).lower())
            continue
        # a crossing that never happens is a verdict, not a broken run
        if OUT_OF_INTERVAL.match(line):
            continue
        if TROUBLE.search(line):
            raise MeasureError(f"{where}: ngspice: {line}")
        match = RESULT.match(line)
        if match and match.group(1).lower() in keys:
            name, word = match.group(1).lower(), match.group(2)
            try:
                number = float(word)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise MeasureError(f"{where}: {name} is {word!r}, not a number")
            values[name] = number
    for key in keys:
        if key in failed and key not in values:
            values[key] = None
        elif key not in values:
            raise MeasureError(f"{where}: no {key} in the ngspice output")
    return values


# judge one run

@dataclass(frozen=True)
class Verdict:
    passed: bool
    share: float | None
    note: str


def push_out(values, reference, edge_time, target, vdd, where):
    """Verdict on Q's delay against 'reference' (seconds from the related edge at 'edge_time')."""
    level = values.get("vend")
    if level is None:
        raise MeasureError(f"{where}: no level of Q at the end")
    if abs(level - target * vdd) > LIMIT * vdd:
        return Verdict(False, None, f"failed capture, Q ends at {level:.3f} V")
    crossing = values.get("tq")
    if crossing is None:
        raise MeasureError(f"{where}: Q ends at its rail but its crossing was not measured")
    delay = crossing - edge_time
    if delay <= 0 or reference <= 0:
        raise MeasureError(f"{where}: delay {delay:.4g} s against reference {reference:.4g} s")
    share = delay / reference - 1
    return Verdict(share <= LIMIT, share, f"push-out {100 * share:.2f} %")


def glitch(values, held, vdd, where):
    """Verdict on how far Q strayed from the rail that it must hold."""
    extreme = values.get("qext")
    if extreme is None:
        raise MeasureError(f"{where}: the extreme of Q was not measured")
    share = (extreme if held == 0 else vdd - extreme) / vdd
    return Verdict(share <= LIMIT, share, f"glitch {100 * share:.2f} %")


def confirm(at_value, inside):
    """Second-simulation rule: at the constraint Q passes just under the limit, inside it Q fails."""
    if not at_value.passed:
        raise BenchError(f"second simulation: fails at the constraint ({at_value.note})")
    if at_value.share <= LIMIT - NEAR:
        raise BenchError(f"second simulation: {at_value.note} at the constraint is not within "
                         f"{100 * NEAR:.0f} points of the {100 * LIMIT:.0f} % limit")
    if inside.passed:
        raise BenchError(f"second simulation: still passes {100 * SHORT:.0f} % inside the constraint ({inside.note})")
    return True


def greatest(entries):
    """The entry of largest value; entries are (value, label) pairs."""
    if not entries:
        raise BenchError("no constraint to choose from")
    return max(entries, key=lambda entry: entry[0])


# search one constraint

@dataclass
class Search:
    value: float
    trail: list = field(default_factory=list)
    widenings: int = 0


def bisect(probe, centre, lowest, highest, half_width=HALF_WIDTH, steps=STEPS, widenings=WIDENINGS):
    """Least offset at which probe(offset) passes, from a bracket around 'centre'."""
    trail = []

    def test(offset):
        passed = probe(offset)
        trail.append((offset, passed))
        return passed

    # bracket the start
    low = min(max(centre - half_width, lowest), highest)
    high = max(min(centre + half_width, highest), lowest)
    low_passes, high_passes = test(low), test(high)
    width = 2 * half_width
    widened = 0
    while not (high_passes and not low_passes):
        if low_passes and not high_passes:
            raise SearchError(f"passes at {low * 1e12:.1f} ps but fails at {high * 1e12:.1f} ps")
        if widened == widenings:
            raise SearchError(f"no bracket after {widenings} widenings, last tried "
                              f"{low * 1e12:.1f} to {high * 1e12:.1f} ps")
        if low_passes:
            if low <= lowest:
                raise SearchError(f"still passes at {lowest * 1e12:.1f} ps, the edge of the deck's window")
            high, high_passes = low, True
            low = max(lowest, low - width)
            low_passes = test(low)
        else:
            if high >= highest:
                raise SearchError(f"still fails at {highest * 1e12:.1f} ps, the edge of the deck's window")
            low, low_passes = high, False
            high = min(highest, high + width)
            high_passes = test(high)
        width *= 2
        widened += 1

    # halve the bracket
    for _ in range(steps):
        middle = (low + high) / 2
        if test(middle):
            high = middle
        else:
            low = middle
    return Search(high, trail, widened)


# drive one ngspice session

class Session:
    """One ngspice process in pipe mode, fed run after run."""

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(ch.pdk_root() / ch.KIT / "libs.tech" / "ngspice" / ".spiceinit", self.folder / ".spiceinit")
        (self.folder / f"{name}.sp").write_text(deck)
        self.where = f"{self.folder / name}.sp"
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        self.cpu = 0.0
        environment = dict(os.environ, PDK=ch.KIT, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise BenchError("ngspice is not on PATH") from None
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        opening = self.command(["set noaskquit", "set num_threads=1"])
        if TROUBLE.search(opening):
            self.close()
            raise BenchError(f"{self.where}: ngspice: "
                             + next(line for line in opening.splitlines() if TROUBLE.search(line)).strip())

    @property
    def runs(self):
        """Transient runs so far, leaving out the opening command."""
        return self.count - 1

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, lines):
        self.count += 1
        marker = f"@@ done {self.count}"
        text = "\n".join(list(lines) + [f"echo {marker}"]) + "\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"{self.where}: ngspice has stopped") from None
        received = []
        while True:
            try:
                line = self.lines.get(timeout=RUN_TIMEOUT)
            except queue.Empty:
                self.kill()
                raise BenchError(f"{self.where}: no answer from ngspice in {RUN_TIMEOUT} s") from None
            if line is None:
                self.log.write("".join(received))
                raise BenchError(f"{self.where}: ngspice stopped during run {self.count}")

            # Pipe mode echoes every command after its prompt, so only a line that is the
            # marker alone ends the answer.
            if line.strip() == marker:
                break
            received.append(line)
        answer = "".join(received)
        self.log.write(answer)
        return answer

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
        self.close()

    def close(self):
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            pass
        if self.process.returncode is None:
            try:
                _, status, usage = os.wait4(self.process.pid, 0)
                self.process.returncode = os.waitstatus_to_exitcode(status)
                self.cpu = usage.ru_utime + usage.ru_stime
            except ChildProcessError:
                self.process.wait()
        self.log.close()
        return self.cpu


# build waves and decks

def edge_points(start, edges, vdd):
    """PWL points of a wave from 'start' through (centre, ramp, level) edges, in time order."""
    points, level = [(0.0, start * vdd)], start
    for centre, ramp, new in edges:
        points += [(centre - ramp / 2, level * vdd), (centre + ramp / 2, new * vdd)]
        level = new
    for (before, _), (after, _) in zip(points, points[1:]):
        if after <= before:
            raise BenchError(f"wave points out of order at {after:.4g} s")
    return points


def tran_command(end):
    step = (25e-12 + 4.5e-12 * LOAD / 1e-15) / 10
    return f"tran {step:.4g} {end + 20e-12:.6g} 0 {step:.4g}"


@dataclass(frozen=True)
class Run:
    """One transient run: the waves, its end, the measurements and how to judge them."""

    waves: dict
    end: float
    measures: tuple
    keys: tuple
    judge: object


def run_lines(run):
    lines = [f"alter @v{name.lower()}[pwl] = [ {ch.pwl(points)} ]" for name, points in run.waves.items()]
    return lines + [tran_command(run.end)] + list(run.measures) + ["destroy all"]


def deck(cell, netlist, ports, corner, first, title):
    lines = ch.deck_head(cell, netlist, ports, corner, title)
    lines += [f"v{name.lower()} {name.lower()} 0 pwl({ch.pwl(points)})" for name, points in first.waves.items()]
    lines += [f"cload q 0 {LOAD:.6g}", ".option noinit", ".end"]
    return "\n".join(lines) + "\n"


# measure fr_detff_1

@dataclass(frozen=True)
class Timeline:
    """Edge times of one grid point: the previous CLK edge sets Q, the measured one moves it."""

    data_ramp: float
    clock_ramp: float
    quick_ramp: float

    @property
    def previous(self):
        return 100e-12 + self.quick_ramp / 2

    @property
    def opening(self):
        return self.previous + self.quick_ramp / 2 + AFTER_PREVIOUS

    @property
    def clock(self):
        return self.opening + self.quick_ramp + self.data_ramp + SETTLED + self.clock_ramp / 2

    @property
    def reach(self):
        """Largest offset either way that keeps every D edge inside the deck's window."""
        return self.clock - self.opening - self.quick_ramp - self.data_ramp / 2 - 1e-12


def timeline(d_slew, clock_slew, grid):
    return Timeline(ch.ramp(d_slew, grid), ch.ramp(clock_slew, grid), ch.ramp(QUICK_SLEW, grid))


def detff_run(line, check, clock_edge, data_edge, offset, reference, vdd, where):
    """Run of one arc at 'offset' (seconds, positive for D settled longer), or its reference.

    A reference run ('offset' None) moves D early to the level that Q takes at the
    measured edge; 'reference' is then unused.
    """
    rising = 1 if clock_edge == "rising" else 0
    data = 1 if data_edge == "rise" else 0
    clock = [(line.previous, line.quick_ramp, 1 - rising), (line.clock, line.clock_ramp, rising)]
    first = line.opening + line.quick_ramp / 2
    if offset is None:
        target = data if check == "setup" else 1 - data
        edges = [(first, line.quick_ramp, target), (line.clock, line.data_ramp, target)]
        start, last = 1 - target, line.clock
    elif check == "setup":
        target = data
        last = line.clock - offset
        edges = [(first, line.quick_ramp, 1 - data), (last, line.data_ramp, data)]
        start = 1 - data
    else:
        target = 1 - data
        last = line.clock + offset
        edges = [(first, line.quick_ramp, target), (last, line.data_ramp, data)]
        start = data
    if abs(offset or 0) > line.reach:
        raise SearchError(f"{where}: offset {offset * 1e12:.1f} ps is outside the deck's window")
    end = max(line.clock + line.clock_ramp / 2, last + line.data_ramp / 2) + SETTLE
    waves = {"D": edge_points(start, edges, vdd), "CLK": edge_points(rising, clock, vdd)}
    measures = (f"meas tran tq when v(q)={vdd / 2:.6g} cross=last td={line.clock - line.clock_ramp / 2:.6g}",
                f"meas tran vend find v(q) at={end:.6g}")

    def judge(values):
        return push_out(values, reference or 1.0, line.clock, target, vdd, where)

    return Run(waves, end, measures, ("tq", "vend"), judge)


def reference_delay(session, line, clock_edge, q_edge, vdd, where):
    """CLK to Q delay with D long settled."""
    run = detff_run(line, "setup", clock_edge, q_edge, None, None, vdd, where)
    values = read_values(session.command(run_lines(run)), run.keys, where)
    if values["vend"] is None or values["tq"] is None:
        raise MeasureError(f"{where}: the reference run has no delay")
    if abs(values["vend"] - (1 if q_edge == "rise" else 0) * vdd) > LIMIT * vdd:
        raise MeasureError(f"{where}: Q ends at {values['vend']:.3f} V with D long settled")
    return values["tq"] - line.clock


def q_edge_of(check, data_edge):
    return data_edge if check == "setup" else ("fall" if data_edge == "rise" else "rise")


def detff_point(netlist, ports, corner, grid, d_slew, clock_slew, centres, folder, name):
    """Every arc of one grid point in one ngspice session; returns values, references and trails."""
    line = timeline(d_slew, clock_slew, grid)
    vdd = corner.vdd
    first = detff_run(line, "setup", "rising", "rise", None, None, vdd, name)
    session = Session(deck(FLIP_FLOP, netlist, ports, corner, first,
                           f"{FLIP_FLOP} constraints {corner.name} {name}"), folder, name)
    try:
        references = {}
        for clock_edge, q_edge in itertools.product(CLOCK_EDGES, DATA_EDGES):
            references[(clock_edge, q_edge)] = reference_delay(
                session, line, clock_edge, q_edge, vdd, f"{session.where} reference {clock_edge} {q_edge}")
        found = {}
        for arc in ARCS:
            check, clock_edge, data_edge = arc
            reference = references[(clock_edge, q_edge_of(check, data_edge))]
            where = f"{session.where} {check}_{clock_edge} {data_edge}"

            def probe(offset):
                run = detff_run(line, check, clock_edge, data_edge, offset, reference, vdd, where)
                values = read_values(session.command(run_lines(run)), run.keys, f"{where} at {offset * 1e12:.2f} ps")
                return run.judge(values).passed

            try:
                found[arc] = bisect(probe, centres[arc], -line.reach, line.reach)
            except SearchError as error:
                raise SearchError(f"{where}: {error}") from None
    finally:
        cpu = session.close()
    return found, references, session.runs, cpu


def snake(rows, columns):
    """Grid points in an order where each point follows a neighbour."""
    order = []
    for row in range(rows):
        columns_here = range(columns) if row % 2 == 0 else reversed(range(columns))
        order += [(row, column) for column in columns_here]
    return order


def warm_centre(table, point, previous):
    """Start of a search: the previous point's value, moved by the step seen one row back."""
    if previous is None:
        return 0.0
    (row, column), (previous_row, previous_column) = point, previous
    value = table[previous_row][previous_column]
    if previous_row == row and row > 0:
        value += table[row - 1][column] - table[row - 1][previous_column]
    return value


def detff_chain(netlist, corner, grid, slews, folder, say):
    """All grid points of one corner, each search warm-started from the previous point."""
    ports = ch.subcircuit_ports(netlist, FLIP_FLOP)
    missing = [pin for pin in ("D", "CLK", "Q") if pin not in ports]
    if missing:
        raise BenchError(f"{netlist}: {FLIP_FLOP} has no port {', '.join(missing)}")
    d_slews, clock_slews = slews
    order = snake(len(d_slews), len(clock_slews))
    tables = {arc: [[None] * len(clock_slews) for _ in d_slews] for arc in ARCS}
    points, cpu, started = [], 0.0, time.monotonic()
    for count, (row, column) in enumerate(order, start=1):
        name = f"point_{row}{column}"
        previous = order[count - 2] if count > 1 else None
        centres = {arc: warm_centre(tables[arc], (row, column), previous) for arc in ARCS}
        found, references, runs, used = detff_point(netlist, ports, corner, grid, d_slews[row],
                                                    clock_slews[column], centres, Path(folder) / name, name)
        cpu += used
        for arc, search in found.items():
            tables[arc][row][column] = search.value
        points.append({"row": row, "column": column, "runs": runs, "cpu": used,
                       "widenings": sum(search.widenings for search in found.values()),
                       "references": {f"{clock}_{edge}": delay for (clock, edge), delay in references.items()},
                       "trails": {"_".join(arc): found[arc].trail for arc in ARCS}})
        say(f"constraints: {corner.name} {FLIP_FLOP} point {count}/{len(order)} "
            f"(D {d_slews[row] * 1e9:.4g} ns, CLK {clock_slews[column] * 1e9:.4g} ns): "
            f"{runs} runs, {points[-1]['widenings']} widenings, {used:.1f} s CPU "
            f"({time.monotonic() - started:.0f} s)")
    return {"tables": tables, "points": points, "cpu": cpu}


# measure release windows

@dataclass(frozen=True)
class Race:
    """A data edge whose order against the control's release decides Q."""

    pin: str
    edge: int
    vector: tuple
    forced: int
    moved: int


def races(cell_logic, control):
    """Racing data edges of a cell whose 'control' input is asserted low."""
    at = cell_logic.inputs.index(control)
    found = []
    for vector in cell_logic.vectors():
        if vector[at] != 0:
            continue
        forced = {cell_logic.next(vector, held) for held in (0, 1)}
        if len(forced) != 1:
            raise BenchError(f"{cell_logic.name}: {control} low does not force Q at {vector}")
        forced = forced.pop()
        released = cell_logic.flip(vector, control)
        for pin in cell_logic.inputs:
            if pin == control:
                continue
            changed = cell_logic.flip(released, pin)
            data_first = cell_logic.next(changed, forced)
            release_first = cell_logic.next(changed, cell_logic.next(released, forced))
            if data_first == release_first:
                continue
            if data_first != forced or release_first == forced:
                raise BenchError(f"{cell_logic.name}: {pin} races {control} in a way that the bench does not judge")
            found.append(Race(pin, changed[cell_logic.inputs.index(pin)], released, forced, release_first))
    keys = [(race.pin, race.edge) for race in found]
    if len(set(keys)) != len(keys):
        raise BenchError(f"{cell_logic.name}: one data edge races {control} from more than one state")
    return found


def control_of(cell_logic):
    controls = [pin for pin in cell_logic.inputs if pin in CONTROLS]
    if len(controls) != 1:
        raise BenchError(f"{cell_logic.name}: no single control among {', '.join(CONTROLS)}")
    return controls[0]


RELEASE_AT = 1e-9


def release_run(cell_logic, control, race, check, offset, reference, ramp, vdd, where):
    """Run of a racing edge at 'offset' (positive for data settled longer), or the hold reference."""
    release = RELEASE_AT
    if offset is None:
        data_at = release + 2 * SETTLE
    elif check == "setup":
        data_at = release - offset
    else:
        data_at = release + offset
    if offset is not None and abs(offset) > release - ramp - 1e-12:
        raise SearchError(f"{where}: offset {offset * 1e12:.1f} ps is outside the deck's window")
    end = max(release, data_at if offset is not None else release) + ramp / 2 + SETTLE
    waves = {}
    for name, level in zip(cell_logic.inputs, race.vector):
        if name == control:
            waves[name] = edge_points(0, [(release, ramp, 1)], vdd)
        elif name == race.pin:
            waves[name] = edge_points(1 - race.edge, [(data_at, ramp, race.edge)], vdd)
        else:
            waves[name] = edge_points(level, [(release, ramp, level)], vdd)
    if check == "setup":
        kind = "max" if race.forced == 0 else "min"
        start = min(release, data_at) - ramp / 2 - 100e-12
        measures = (f"meas tran qext {kind} v(q) from={start:.6g} to={end:.6g}",)

        def judge(values):
            return glitch(values, race.forced, vdd, where)

        return Run(waves, end, measures, ("qext",), judge)
    measures = (f"meas tran tq when v(q)={vdd / 2:.6g} cross=last td={release - ramp / 2:.6g}",
                f"meas tran vend find v(q) at={end:.6g}")

    def judge(values):
        return push_out(values, reference or 1.0, release, race.moved, vdd, where)

    return Run(waves, end, measures, ("tq", "vend"), judge)


def release_reference(text, run, race, vdd, where):
    """Control to Q delay with the data long settled."""
    values = read_values(text, run.keys, where)
    if values["vend"] is None or values["tq"] is None or abs(values["vend"] - race.moved * vdd) > LIMIT * vdd:
        raise MeasureError(f"{where}: Q does not move on release with the data long settled")
    return values["tq"] - RELEASE_AT


def release_cell(cell_logic, netlist, corner, grid, folder):
    """Both windows of every racing edge of one cell, in one ngspice session."""
    control = control_of(cell_logic)
    ports = ch.subcircuit_ports(netlist, cell_logic.name)
    missing = [pin for pin in cell_logic.inputs + ["Q"] if pin not in ports]
    if missing:
        raise BenchError(f"{netlist}: {cell_logic.name} has no port {', '.join(missing)}")
    ramp = ch.ramp(grid["slews"][0], grid)
    vdd = corner.vdd
    found_races = races(cell_logic, control)
    if not found_races:
        raise BenchError(f"{cell_logic.name}: no data edge races {control}")
    name = cell_logic.name
    first = release_run(cell_logic, control, found_races[0], "hold", None, None, ramp, vdd, name)
    session = Session(deck(name, netlist, ports, corner, first, f"{name} release windows {corner.name}"),
                      folder, name)
    entries, trails = [], {}
    try:
        for race in found_races:
            where = f"{session.where} {race.pin} {'rise' if race.edge else 'fall'}"
            run = release_run(cell_logic, control, race, "hold", None, None, ramp, vdd, where)
            reference = release_reference(session.command(run_lines(run)), run, race, vdd, f"{where} reference")
            for check in CHECKS:
                def probe(offset):
                    run = release_run(cell_logic, control, race, check, offset, reference, ramp, vdd, where)
                    values = read_values(session.command(run_lines(run)), run.keys,
                                         f"{where} {check} at {offset * 1e12:.2f} ps")
                    return run.judge(values).passed

                reach = RELEASE_AT - ramp - 2e-12
                try:
                    search = bisect(probe, 0.0, -reach, reach)
                except SearchError as error:
                    raise SearchError(f"{where} {check}: {error}") from None
                entries.append({"pin": race.pin, "related_pin": control,
                                "timing_type": f"non_seq_{check}_rising",
                                "data_edge": "rise" if race.edge else "fall",
                                "value": round(search.value * 1e9, 6)})
                trails[f"{race.pin}_{check}"] = {"trail": search.trail, "widenings": search.widenings,
                                                  "reference": reference}
    finally:
        cpu = session.close()
    return {"entries": entries, "trails": trails, "runs": session.runs, "cpu": cpu}


# simulate again

def batch_lines(runs):
    lines = []
    for index, run in enumerate(runs):
        lines += run_lines(run)[:-1] + [f'echo "@@ run {index}"', "destroy all"]
    return lines


def run_batch(cell, netlist, ports, corner, runs, folder, name):
    """The runs in a fresh batch ngspice process; returns each run's output."""
    text = deck(cell, netlist, ports, corner, runs[0], f"{cell} second simulation {corner.name} {name}")
    text = text.replace(".end\n", ".control\nset num_threads=1\n" + "\n".join(batch_lines(runs))
                        + "\nquit\n.endc\n.end\n")
    log = batch_ngspice(text, folder, name)
    parts = re.split(r"^@@ run \d+\s*$", log, flags=re.M)
    if len(parts) != len(runs) + 1:
        raise MeasureError(f"{folder}/{name}.sp: {len(parts) - 1} of {len(runs)} runs finished")
    return parts[:-1]


def batch_ngspice(text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ch.pdk_root() / ch.KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK=ch.KIT, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                             capture_output=True, text=True, timeout=ch.NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder / name}.sp: ngspice ran past {ch.NGSPICE_TIMEOUT} s") from None
    log = run.stdout + run.stderr
    (folder / f"{name}.out").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"{folder / name}.sp: ngspice exit {run.returncode}")
    return log


def inside(value):
    return value - SHORT * abs(value)


def confirm_detff(netlist, corner, grid, slews, tables, folder):
    """Setup at the fastest slew pair, the greater of the two CLK edges, simulated again."""
    ports = ch.subcircuit_ports(netlist, FLIP_FLOP)
    line = timeline(slews[0][0], slews[1][0], grid)
    entries = [(tables[("setup", clock, "rise")][0][0], clock) for clock in CLOCK_EDGES]
    value, clock_edge = greatest(entries)
    where = f"{FLIP_FLOP} second simulation setup_{clock_edge} rise"
    reference_run = detff_run(line, "setup", clock_edge, "rise", None, None, corner.vdd, where)
    outputs = run_batch(FLIP_FLOP, netlist, ports, corner, [reference_run], folder, "reference")
    values = read_values(outputs[0], reference_run.keys, f"{where} reference")
    if values["tq"] is None:
        raise MeasureError(f"{where}: the reference run has no delay")
    reference = values["tq"] - line.clock
    runs = [detff_run(line, "setup", clock_edge, "rise", offset, reference, corner.vdd, where)
            for offset in (value, inside(value))]
    outputs = run_batch(FLIP_FLOP, netlist, ports, corner, runs, folder, "setup")
    verdicts = [run.judge(read_values(text, run.keys, where)) for run, text in zip(runs, outputs)]
    confirm(*verdicts)
    return {"cell": FLIP_FLOP, "arc": f"setup_{clock_edge} rise_constraint", "corner": corner.name,
            "value": value, "inside": inside(value), "verdicts": verdicts}


def confirm_release(cell_logic, netlist, corner, grid, entries, folder):
    """Both windows of the cell's first racing edge, simulated again."""
    control = control_of(cell_logic)
    ports = ch.subcircuit_ports(netlist, cell_logic.name)
    ramp = ch.ramp(grid["slews"][0], grid)
    race = races(cell_logic, control)[0]
    edge = "rise" if race.edge else "fall"
    found = []
    reference_run = release_run(cell_logic, control, race, "hold", None, None, ramp, corner.vdd, cell_logic.name)
    outputs = run_batch(cell_logic.name, netlist, ports, corner, [reference_run], folder, "reference")
    reference = release_reference(outputs[0], reference_run, race, corner.vdd,
                                  f"{cell_logic.name} second simulation reference")
    for check in CHECKS:
        timing_type = f"non_seq_{check}_rising"
        matches = [entry["value"] * 1e-9 for entry in entries
                   if entry["pin"] == race.pin and entry["timing_type"] == timing_type and entry["data_edge"] == edge]
        if len(matches) != 1:
            raise BenchError(f"{cell_logic.name}: no single {timing_type} of {race.pin} to simulate again")
        value = matches[0]
        where = f"{cell_logic.name} second simulation {race.pin} {check}"
        runs = [release_run(cell_logic, control, race, check, offset, reference, ramp, corner.vdd, where)
                for offset in (value, inside(value))]
        outputs = run_batch(cell_logic.name, netlist, ports, corner, runs, folder, check)
        verdicts = [run.judge(read_values(text, run.keys, where)) for run, text in zip(runs, outputs)]
        confirm(*verdicts)
        found.append({"cell": cell_logic.name, "arc": f"{timing_type} {race.pin} {edge}", "corner": corner.name,
                      "value": value, "inside": inside(value), "verdicts": verdicts})
    return found


# write the report

def format_table(rows):
    return ["      " + " ".join(f"{value * 1e12:8.1f}" for value in row) for row in rows]


def report(result, netlists, corners, slews, checked):
    lines = ["# Setup, hold and release windows, generated by fickle_ring/constraints.py", ""]
    lines.append(f"Netlists: {', '.join(f'{cell} {path}' for cell, path in netlists.items())}")
    lines.append(f"Load on Q {LOAD * 1e15:.1f} fF. A constraint is the least offset at which the related "
                 f"edge to Q delay has grown by at most {100 * LIMIT:.0f} % over its value with the data "
                 f"long settled, or where Q must stand, the least offset at which Q stays within "
                 f"{100 * LIMIT:.0f} % of its rail.")
    lines.append(f"A search starts {HALF_WIDTH * 1e12:.0f} ps either side of the previous grid point's value, "
                 f"moved by the change one row up, widens at most {WIDENINGS} times and bisects {STEPS} times.")
    lines.append("Values in ps. Rows are D slews and columns CLK slews "
                 + ", ".join(f"{value * 1e9:g}" for value in slews[0]) + " ns.")
    for corner in corners:
        found = result["detff"][corner]
        runs = sum(point["runs"] for point in found["points"])
        widened = sum(point["widenings"] for point in found["points"])
        lines += ["", f"## {FLIP_FLOP} at {corner} ({runs} ngspice runs, {widened} widenings)"]
        for check, clock_edge in itertools.product(CHECKS, CLOCK_EDGES):
            for data_edge in DATA_EDGES:
                lines.append(f"  {check}_{clock_edge} {data_edge}_constraint")
                lines += format_table(found["tables"][(check, clock_edge, data_edge)])
        for check in CHECKS:
            entries = [(found["tables"][(check, clock, data)][row][column],
                        f"{check}_{clock} {data}, D {slews[0][row] * 1e9:g} ns, CLK {slews[1][column] * 1e9:g} ns")
                       for clock, data in itertools.product(CLOCK_EDGES, DATA_EDGES)
                       for row in range(len(slews[0])) for column in range(len(slews[1]))]
            value, label = greatest(entries)
            lines.append(f"  greatest {check}: {value * 1e12:.1f} ps at {label}")
    lines += ["", "## Release windows at 18.6 ps on both pins"]
    for corner in corners:
        for cell in RELEASE_CELLS:
            for entry in result["release"][cell][corner]["entries"]:
                lines.append(f"  {corner} {cell:<11} {entry['pin']} {entry['data_edge']:<4} "
                             f"{entry['timing_type']:<20} {entry['related_pin']:<8} {entry['value'] * 1e3:8.1f}")
    lines += ["", "## Second simulation"]
    for item in checked:
        at_value, short = item["verdicts"]
        lines.append(f"  {item['corner']} {item['cell']} {item['arc']}: {at_value.note} at "
                     f"{item['value'] * 1e12:.1f} ps, {short.note} at {item['inside'] * 1e12:.1f} ps")
    return "\n".join(lines) + "\n"


# run the bench

def release_json(result, corners):
    return {cell: {corner: result["release"][cell][corner]["entries"] for corner in corners}
            for cell in RELEASE_CELLS}


def to_json(result, corners, slews):
    out = {"index_1": [round(value * 1e9, 6) for value in slews[0]],
           "index_2": [round(value * 1e9, 6) for value in slews[1]],
           FLIP_FLOP: {}}
    for corner in corners:
        tables = result["detff"][corner]["tables"]
        groups = {}
        for check, clock_edge in itertools.product(CHECKS, CLOCK_EDGES):
            groups[f"{check}_{clock_edge}"] = {
                f"{data_edge}_constraint": [[round(value * 1e9, 6) for value in row]
                                            for row in tables[(check, clock_edge, data_edge)]]
                for data_edge in DATA_EDGES}
        out[FLIP_FLOP][corner] = groups
    out["release"] = release_json(result, corners)
    return out


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def bench(netlists, corners, workers, build, say=print):
    tables = logic.load()
    for cell in RELEASE_CELLS:
        if cell not in tables:
            raise BenchError(f"{cell} not in {logic.TABLE.name}")
    for cell in (FLIP_FLOP,) + RELEASE_CELLS:
        if not Path(netlists[cell]).is_file():
            raise BenchError(f"netlist {netlists[cell]} of {cell} not found")
    grids = {corner: ch.kit_grid(ch.CORNERS[corner]) for corner in corners}

    # take the 50 % point at each ramp's centre and Q's crossing at half the supply
    for corner, grid in grids.items():
        if (grid["input"], grid["output"]) != (0.5, 0.5):
            raise BenchError(f"the kit's {corner} thresholds are not 50 %, which the bench assumes")
    slews = constraint_grid(ch.CORNERS[corners[0]])
    for corner in corners[1:]:
        if constraint_grid(ch.CORNERS[corner]) != slews:
            raise BenchError(f"CONSTRAINT_4x4 differs between {corners[0]} and {corner}")
    build = Path(build)
    for corner in corners:
        if (build / corner).exists():
            shutil.rmtree(build / corner)

    # queue one chain a corner and one job a reset or set cell
    jobs = {}
    for corner in corners:
        jobs[("detff", corner)] = (detff_chain, (netlists[FLIP_FLOP], ch.CORNERS[corner], grids[corner], slews,
                                                 build / corner / FLIP_FLOP, say))
    for cell, corner in itertools.product(RELEASE_CELLS, corners):
        jobs[(cell, corner)] = (release_cell, (tables[cell], netlists[cell], ch.CORNERS[corner], grids[corner],
                                               build / corner / cell))
    say(f"constraints: {FLIP_FLOP} on {len(slews[0])}x{len(slews[1])} points and the release windows of "
        f"{', '.join(RELEASE_CELLS)} at {', '.join(corners)} on {workers} workers")
    results, started = {}, time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function, *arguments): key for key, (function, arguments) in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
            except BenchError:
                for other in futures:
                    other.cancel()
                raise
            if key[0] != "detff":
                say(f"constraints: {key[1]} {key[0]} release windows: {results[key]['runs']} runs, "
                    f"{results[key]['cpu']:.1f} s CPU ({time.monotonic() - started:.0f} s)")

    result = {"detff": {corner: results[("detff", corner)] for corner in corners},
              "release": {cell: {corner: results[(cell, corner)] for corner in corners} for cell in RELEASE_CELLS}}
    cpu = {corner: sum(value["cpu"] for key, value in results.items() if key[1] == corner) for corner in corners}

    # simulate one setup and one cell's windows again
    checked = []
    if "tt" in corners:
        say("constraints: second simulation of one setup and the fr_c2r_1 windows at tt")
        checked.append(confirm_detff(netlists[FLIP_FLOP], ch.CORNERS["tt"], grids["tt"], slews,
                                     result["detff"]["tt"]["tables"], build / "tt" / "confirm" / FLIP_FLOP))
        checked += confirm_release(tables["fr_c2r_1"], netlists["fr_c2r_1"], ch.CORNERS["tt"], grids["tt"],
                                   result["release"]["fr_c2r_1"]["tt"]["entries"], build / "tt" / "confirm" / "fr_c2r_1")
        for item in checked:
            at_value, short = item["verdicts"]
            say(f"constraints: second simulation {item['cell']} {item['arc']}: {at_value.note} at the constraint, "
                f"{short.note} {100 * SHORT:.0f} % inside")
    return result, slews, cpu, checked


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(ch.CORNERS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="take one cell's netlist from elsewhere")
    parser.add_argument("--build", default=str(ROOT / "build" / "constraints"))
    parser.add_argument("--out", default=str(ROOT / "build" / "constraints" / "constraints.json"))
    parser.add_argument("--report", default=str(ROOT / "build" / "reports" / "constraints.txt"))
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    corners = args.corner or ["tt", "ss"]
    netlists = {cell: Path(args.netlists) / f"{cell}.spice" for cell in (FLIP_FLOP,) + RELEASE_CELLS}
    for item in args.netlist:
        cell, _, path = item.partition("=")
        if cell not in netlists or not path:
            parser.error(f"--netlist {item}: give CELL=PATH for one of {', '.join(netlists)}")
        netlists[cell] = Path(path)

    started = time.monotonic()
    try:
        result, slews, cpu, checked = bench(netlists, corners, args.workers, args.build)
    except (BenchError, ch.CharacteriseError, logic.LogicError) as error:
        print(f"constraints: FAIL: {error}", file=sys.stderr)
        return 1

    # write the results
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(to_json(result, corners, slews), indent=1) + "\n")
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(report(result, {cell: relative(path) for cell, path in netlists.items()},
                                        corners, slews, checked))
    trails = {corner: result["detff"][corner]["points"] for corner in corners}
    (Path(args.out).parent / "runs.json").write_text(json.dumps({"cpu": cpu, "detff": trails}, indent=1) + "\n")
    for corner in corners:
        print(f"constraints: {corner} took {cpu[corner]:.1f} s of ngspice CPU")
    print(f"constraints: wrote {args.out} and {args.report} ({time.monotonic() - started:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
