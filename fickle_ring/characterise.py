"""Characterise extracted cells in ngspice and write Liberty tables."""

import argparse
import concurrent.futures
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from fickle_ring import ROOT, logic

KIT = "ihp-sg13g2"
NGSPICE_TIMEOUT = 900
QUICK_SLEW = 50e-12
WALK_GAP = 0.3e-9
MAX_STEP = 50e-12


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_lib: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 25, "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "ss": Corner("ss", "ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C.lib"),
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    return Path(root)


def kit_liberty(corner, path=None, error=None):
    """Path and parsed library of the kit's sg13g2_stdcell Liberty of this corner."""
    from liberty.parser import parse_liberty

    error = error or CharacteriseError
    path = Path(path or pdk_root() / KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / corner.kit_lib)
    if not path.is_file():
        raise error(f"kit Liberty {path} not found")
    try:
        return path, parse_liberty(path.read_text())
    except Exception as reason:
        raise error(f"{path}: cannot parse it ({str(reason).splitlines()[0]})") from None


def kit_grid(corner, path=None):
    """Index grids, thresholds and units of the kit's sg13g2_stdcell Liberty of this corner."""
    path, library = kit_liberty(corner, path)

    def number(key):
        value = library[key]
        if value is None:
            raise CharacteriseError(f"{path}: no {key}")
        return float(value)

    def index(group, key):
        text = group.get(key)
        if text is None:
            raise CharacteriseError(f"{path}: template {group.args[0]} has no {key}")
        return [float(word) for word in str(text[0] if isinstance(text, list) else text).strip('"').split(",")]

    templates = {str(group.args[0]): group for kind in ("lu_table_template", "power_lut_template")
                 for group in library.get_groups(kind)}
    for name in ("TIMING_DELAY_7x7ds1", "POWER_7x7ds1", "passive_POWER_7x1ds1", "CONSTRAINT_4x4"):
        if name not in templates:
            raise CharacteriseError(f"{path}: no template {name}")
    if str(library["time_unit"]).strip('"') != "1ns" or str(library["capacitive_load_unit"]) != "[1, 'pf']":
        raise CharacteriseError(f"{path}: units are not 1ns and 1pf")
    grid = {
        "slews": [value * 1e-9 for value in index(templates["TIMING_DELAY_7x7ds1"], "index_1")],
        "loads": [value * 1e-12 for value in index(templates["TIMING_DELAY_7x7ds1"], "index_2")],
        "constraint_slews": [value * 1e-9 for value in index(templates["CONSTRAINT_4x4"], "index_1")],
        "input": number("input_threshold_pct_rise") / 100,
        "output": number("output_threshold_pct_rise") / 100,
        "lower": number("slew_lower_threshold_pct_rise") / 100,
        "upper": number("slew_upper_threshold_pct_rise") / 100,
        "derate": number("slew_derate_from_library"),
        "voltage": number("nom_voltage"),
        "temperature": number("nom_temperature"),
    }
    for key in ("input_threshold_pct_fall", "output_threshold_pct_fall"):
        if number(key) / 100 != grid[key.split("_")[0]]:
            raise CharacteriseError(f"{path}: rise and fall thresholds differ")
    if abs(grid["voltage"] - corner.vdd) > 1e-6 or abs(grid["temperature"] - corner.temp) > 1e-6:
        raise CharacteriseError(f"{path}: {grid['voltage']} V, {grid['temperature']} C is not corner {corner.name}")
    return grid


# netlist

def subcircuit_ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"extracted netlist {path} not found; run 'signoff extract'")
    text = path.read_text(errors="replace")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match or not re.search(rf"^\.ends\b", text[match.end():], re.M | re.I):
        raise CharacteriseError(f"{path}: no complete .subckt {cell}")
    ports = match.group(1).split()
    for supply in ("VDD", "VSS"):
        if supply not in ports:
            raise CharacteriseError(f"{path}: {cell} has no port {supply}")
    return ports


def ramp(slew, grid):
    """Rail-to-rail time of a straight input edge whose measured slew is 'slew'."""
    return slew * grid["derate"] / (grid["upper"] - grid["lower"])


def settle_time(load):
    return 1e-9 + 80e-9 * load / 1e-12


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def walk_times(cell_logic, path, load, grid):
    """Centres of the walk's edges and the start of the measured ramp.

    A walk edge that moves Q waits for Q to settle at 'load'. One that leaves Q waits only
    WALK_GAP, because the simulation step is set by the measured edge and an idle walk
    was half the cost of a table.
    """
    quick = ramp(QUICK_SLEW, grid)
    centres, start = [], WALK_GAP
    for moved in cell_logic.output_moves(path):
        centres.append(start + quick / 2)
        start = centres[-1] + quick / 2 + (settle_time(load) if moved else WALK_GAP)
    return centres, start


def input_waves(cell_logic, path, pin, slew, load, corner, grid):
    """PWL points of each input: walk 'path', then move 'pin'; returns (waves, edge centre, end)."""
    quick = ramp(QUICK_SLEW, grid)
    measured = ramp(slew, grid)
    vectors = list(path) + [cell_logic.flip(path[-1], pin)]
    centres, start = walk_times(cell_logic, path, load, grid)
    centres.append(start + measured / 2)
    waves = {}
    for at, name in enumerate(cell_logic.inputs):
        points = [(0.0, vectors[0][at] * corner.vdd)]
        for index in range(1, len(vectors)):
            old, new = vectors[index - 1][at], vectors[index][at]
            middle = centres[index - 1]
            half = (measured if index == len(vectors) - 1 else quick) / 2
            # keep a point at every possible edge so that every run has the same count
            points.append((middle - half, old * corner.vdd))
            points.append((middle + half, new * corner.vdd))
        waves[name] = points
    return waves, centres[-1], centres[-1] + measured / 2 + settle_time(load)


def tran_line(slew, load, start, end, grid, quiet=False):
    """A step of a tenth of an estimate of the output edge, at most MAX_STEP.

    The input ramp needs no step of its own, because its corners are breakpoints and its
    middle is known exactly. The estimate fits fr_c2_1's weak output, and the ring stages
    switch 300 fF three times faster, so MAX_STEP keeps their heavy loads within about 1
    percent of a run with an eighth of the step. A quiet run, in which Q holds, may take a
    fortieth of a slow input ramp instead.
    """
    output_edge = 25e-12 + 4.5e-12 * load / 1e-15
    step = max(0.5e-12, min(output_edge / 10, MAX_STEP))
    if quiet:
        step = max(step, ramp(slew, grid) / 40)
    return f"tran {step:.4g} {end + 20e-12:.6g} {max(0.0, start - 1e-9):.6g} {step:.4g}"


def deck_head(cell, netlist, ports, corner, title):
    nodes = " ".join(port.lower() for port in ports)
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp}",
        f'.include "{Path(netlist).resolve()}"',
        f"xdut {nodes} {cell}",
        f"vvdd vdd 0 {corner.vdd}",
        "vvss vss 0 0",
    ]


# one sweep

def sweep_deck(cell_logic, netlist, ports, corner, grid, pin, state, points, title, timed):
    """A deck that moves 'pin' from a held state at every (slew, load) point.

    With 'timed', Q must switch and its crossings are measured too. Returns the deck and
    whether Q rises.
    """
    path = cell_logic.path(state)
    rising = cell_logic.next(cell_logic.flip(path[-1], pin), state[1]) == 1
    return edge_deck(cell_logic, netlist, ports, corner, grid, pin, path, rising, points, title, timed), rising


def edge_deck(cell_logic, netlist, ports, corner, grid, pin, path, rising, points, title, timed):
    """A deck that walks 'path' and then moves 'pin' at every (slew, load) point."""
    output = cell_logic.output.lower()
    sense = "rise" if rising else "fall"
    levels = {key: grid[key] * corner.vdd for key in ("output", "lower", "upper")}
    first = input_waves(cell_logic, path, pin, *points[0], corner, grid)[0]
    lines = deck_head(cell_logic.name, netlist, ports, corner, title)
    lines += [f"v{name.lower()} {name.lower()} 0 pwl({pwl(wave)})" for name, wave in first.items()]
    lines += [f"cload {output} 0 {points[0][1]:.6g}", ".option noinit", ".control", "set num_threads=1"]
    for index, (slew, load) in enumerate(points):
        waves, centre, end = input_waves(cell_logic, path, pin, slew, load, corner, grid)
        start = centre - ramp(slew, grid) / 2
        lines += [f"alter @v{name.lower()}[pwl] = [ {pwl(wave)} ]" for name, wave in waves.items()]
        lines += [f"alter cload = {load:.6g}", tran_line(slew, load, start, end, grid, quiet=not timed),
                  f'echo "point {index} centre {centre:.9g} end {end:.9g}"']
        if timed:
            lines += [f"meas tran t{key} when v({output})={levels[name]:.6g} {sense}=1 td={start:.6g}"
                      for key, name in (("50", "output"), ("20", "lower"), ("80", "upper"))]
        lines += [
            f"meas tran qvdd integ i(vvdd) from={start:.6g} to={end:.6g}",
            f"meas tran qin integ i(v{pin.lower()}) from={start:.6g} to={end:.6g}",
            f"meas tran vend find v({output}) at={end:.6g}",
            "print " + ("t50 t20 t80 " if timed else "") + "qvdd qin vend",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell_logic, netlist, ports, corner, states, title):
    """One copy of the cell for each held state, solved in one operating point."""
    nodes = [port.lower() for port in ports]
    lines = [f"* {title}", f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp}",
             f'.include "{Path(netlist).resolve()}"']
    output = cell_logic.output.lower()
    for index, (vector, held) in enumerate(states):
        names = {node: f"{node}_{index}" for node in nodes}
        lines.append(f"xdut{index} {' '.join(names[node] for node in nodes)} {cell_logic.name}")
        lines.append(f"vvdd{index} {names['vdd']} 0 {corner.vdd}")
        lines.append(f"vvss{index} {names['vss']} 0 0")
        for name, level in zip(cell_logic.inputs, vector):
            lines.append(f"v{name.lower()}{index} {names[name.lower()]} 0 {level * corner.vdd}")
        for node, level in cell_logic.nodes(vector, held).items():
            name = names[output] if node.lower() == output else f"xdut{index}.{node.lower()}"
            lines.append(f".nodeset v({name})={level * corner.vdd}")
    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(states)):
        lines.append(f"print i(vvdd{index}) v({output}_{index})")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice

VALUE = re.compile(r"^\s*([\w().]+)\s*=\s*([-+0-9.eE]+)\s*$")


USAGE = threading.local()


def reap(process, where):
    """Wait for ngspice and return its CPU seconds; a run past NGSPICE_TIMEOUT is killed."""
    deadline = time.monotonic() + NGSPICE_TIMEOUT
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            process.wait()
            raise CharacteriseError(f"{where}: ngspice ran past {NGSPICE_TIMEOUT} s")
        time.sleep(0.02)


def run_ngspice(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    out = folder / f"{name}.out"
    try:
        with open(out, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                       stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None

    # count the run's CPU time against the job that runs it
    cpu = reap(process, f"{folder / name}.sp")
    USAGE.cpu = getattr(USAGE, "cpu", 0.0) + cpu
    log = out.read_text(errors="replace")
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|failed|no such vector|could not find|aborted", line, re.I)]
    if process.returncode != 0 or errors:
        raise CharacteriseError(f"{folder / name}.sp: ngspice "
                                + (errors[0].strip() if errors else f"exit {process.returncode}"))
    return log


def parse_points(log, keys, count, where):
    """Values of each point, in order; a missing or extra value fails."""
    points, current = [], None
    for line in log.splitlines():
        if line.startswith("point "):
            current = {}
            points.append(current)
            continue
        match = VALUE.match(line)
        if match and current is not None and match.group(1) in keys:
            current[match.group(1)] = float(match.group(2))
    if len(points) != count:
        raise CharacteriseError(f"{where}: {len(points)} of {count} points printed")
    for index, values in enumerate(points):
        missing = [key for key in keys if key not in values]
        if missing:
            raise CharacteriseError(f"{where}: point {index} has no {', '.join(missing)}")
    return points


# jobs

@dataclass
class Job:
    kind: str
    cell: str
    corner: str
    name: str
    run: object
    cpu: float = 0.0

    def __call__(self):
        USAGE.cpu = 0.0
        result = self.run()
        self.cpu = USAGE.cpu
        return result


def table_rows(log, points, rising, corner, grid, where):
    """Delay, slew, energy and input charge of each point of a switching table."""
    values = parse_points(log, ("t50", "t20", "t80", "qvdd", "qin", "vend"), len(points), where)
    centres = [float(m.group(1)) for m in re.finditer(r"^point \d+ centre (\S+)", log, re.M)]
    rows = []
    for (slew, load), centre, value in zip(points, centres, values):
        settled = value["vend"] / corner.vdd
        if (settled < 0.99) if rising else (settled > 0.01):
            raise CharacteriseError(f"{where}: Q ends at {value['vend']:.3f} V at slew {slew:.3g}, load {load:.3g}")
        slew_out = abs(value["t80"] - value["t20"]) / grid["derate"]
        supplied = -value["qvdd"] * corner.vdd
        energy = supplied - (load * corner.vdd ** 2 if rising else 0.0)
        rows.append({"slew": slew, "load": load, "delay": value["t50"] - centre, "transition": slew_out,
                     "energy": energy, "charge": abs(value["qin"])})
    return rows


def quiet_rows(log, slews, held, corner, where):
    """Energy and input charge of each slew of an edge that leaves Q at 'held'."""
    values = parse_points(log, ("qvdd", "qin", "vend"), len(slews), where)
    rows = []
    for slew, value in zip(slews, values):
        if abs(value["vend"] / corner.vdd - held) > 0.01:
            raise CharacteriseError(f"{where}: Q moved to {value['vend']:.3f} V, while it must hold")
        rows.append({"slew": slew, "energy": -value["qvdd"] * corner.vdd, "charge": abs(value["qin"])})
    return rows


def table_job(cell_logic, netlist, ports, corner, grid, arc, state, folder):
    points = list(itertools.product(grid["slews"], grid["loads"]))
    name = f"{arc.pin}_{'rise' if arc.edge else 'fall'}_{''.join(map(str, state[0]))}{state[1]}"

    def run():
        deck, rising = sweep_deck(cell_logic, netlist, ports, corner, grid, arc.pin, state, points,
                                  f"{cell_logic.name} {arc.pin} to {cell_logic.output} {corner.name}", True)
        log = run_ngspice(deck, folder / name, name)
        return table_rows(log, points, rising, corner, grid, f"{cell_logic.name}/{corner.name}/{name}")

    return Job("table", cell_logic.name, corner.name, name, run)


def quiet_job(cell_logic, netlist, ports, corner, grid, pin, edge, state, folder):
    name = f"{pin}_{'rise' if edge else 'fall'}_quiet_{''.join(map(str, state[0]))}{state[1]}"
    load = grid["loads"][0]

    def run():
        deck, _ = sweep_deck(cell_logic, netlist, ports, corner, grid, pin, state,
                             [(slew, load) for slew in grid["slews"]],
                             f"{cell_logic.name} {pin} quiet {corner.name}", False)
        log = run_ngspice(deck, folder / name, name)
        return quiet_rows(log, grid["slews"], state[1], corner, f"{cell_logic.name}/{corner.name}/{name}")

    return Job("quiet", cell_logic.name, corner.name, name, run)


def leakage_job(cell_logic, netlist, ports, corner, folder):
    states = cell_logic.states()

    def run():
        deck = leakage_deck(cell_logic, netlist, ports, corner, states, f"{cell_logic.name} leakage {corner.name}")
        where = f"{cell_logic.name}/{corner.name}/leakage"
        log = run_ngspice(deck, folder / "leakage", "leakage")
        found = {}
        for line in log.splitlines():
            match = VALUE.match(line)
            if match:
                found[match.group(1).lower()] = float(match.group(2))
        rows = []
        for index, (vector, held) in enumerate(states):
            current, level = found.get(f"i(vvdd{index})"), found.get(f"v({cell_logic.output.lower()}_{index})")
            if current is None or level is None:
                raise CharacteriseError(f"{where}: no operating point printed for state {index}")
            if abs(level / corner.vdd - held) > 0.05:
                raise CharacteriseError(f"{where}: state {cell_logic.when(vector, held)} is lost, Q = {level:.3f} V")
            rows.append({"when": cell_logic.when(vector, held), "power": -current * corner.vdd})
        return rows

    return Job("leakage", cell_logic.name, corner.name, "leakage", run)


def jobs_for(cell_logic, netlist, corner, grid, folder):
    ports = subcircuit_ports(netlist, cell_logic.name)
    missing = [pin for pin in cell_logic.inputs + [cell_logic.output] if pin not in ports]
    if missing:
        raise CharacteriseError(f"{netlist}: {cell_logic.name} has no port {', '.join(missing)}")
    jobs = [table_job(cell_logic, netlist, ports, corner, grid, arc, state, folder)
            for arc in cell_logic.arcs() for state in arc.states]
    jobs += [quiet_job(cell_logic, netlist, ports, corner, grid, pin, edge, state, folder)
             for pin in cell_logic.inputs for edge in (1, 0) for state in cell_logic.quiet(pin, edge)]
    jobs.append(leakage_job(cell_logic, netlist, ports, corner, folder))
    return jobs


# clocked cells

EDGES = {1: "rise", 0: "fall"}


def clocked_jobs_for(cell_logic, netlist, corner, grid, folder):
    """Jobs of a double-edge flip-flop: CLK to Q tables, quiet CLK and D edges, and leakage."""
    ports = subcircuit_ports(netlist, cell_logic.name)
    missing = [pin for pin in cell_logic.inputs + [cell_logic.output] if pin not in ports]
    if missing:
        raise CharacteriseError(f"{netlist}: {cell_logic.name} has no port {', '.join(missing)}")
    clock, data, output = cell_logic.clock, cell_logic.data, cell_logic.output
    name = cell_logic.name
    table_points = list(itertools.product(grid["slews"], grid["loads"]))
    quiet_points = [(slew, grid["loads"][0]) for slew in grid["slews"]]

    def job(kind, label, pin, path, rising, held, points, title):
        def run():
            deck = edge_deck(cell_logic, netlist, ports, corner, grid, pin, path, rising, points,
                             f"{name} {title} {corner.name}", kind == "table")
            log = run_ngspice(deck, folder / label, label)
            where = f"{name}/{corner.name}/{label}"
            if kind == "table":
                return table_rows(log, points, rising, corner, grid, where)
            return quiet_rows(log, [slew for slew, _ in points], held, corner, where)
        return Job(kind, name, corner.name, label, run)

    # measure the edges that switch Q, with D settled long before
    jobs = []
    for clock_edge, edge in itertools.product((1, 0), (1, 0)):
        path = cell_logic.path(1 - clock_edge, edge, 1 - edge)
        jobs.append(job("table", f"{clock}_{EDGES[clock_edge]}_{output}_{EDGES[edge]}", clock, path, edge == 1,
                        edge, table_points, f"{clock} {EDGES[clock_edge]} to {output} {EDGES[edge]}"))

    # measure the edges that leave Q, CLK with D equal to Q and D at either CLK level
    for clock_edge, held in itertools.product((1, 0), (0, 1)):
        path = cell_logic.path(1 - clock_edge, held, held)
        jobs.append(job("quiet", f"{clock}_{EDGES[clock_edge]}_quiet_{output}{held}", clock, path, held == 1,
                        held, quiet_points, f"{clock} {EDGES[clock_edge]} quiet"))
    for edge, level, held in itertools.product((1, 0), (0, 1), (0, 1)):
        path = cell_logic.path(level, 1 - edge, held)
        jobs.append(job("quiet", f"{data}_{EDGES[edge]}_quiet_{clock}{level}_{output}{held}", data, path, held == 1,
                        held, quiet_points, f"{data} {EDGES[edge]} quiet"))

    jobs.append(leakage_job(cell_logic, netlist, ports, corner, folder))
    return jobs


def clocked_figures(cell_logic, corner, grid, results):
    """Liberty content of a double-edge flip-flop at one corner from the measured rows."""
    clock, data, output = cell_logic.clock, cell_logic.data, cell_logic.output

    def rows(name):
        return results[(cell_logic.name, corner.name, name)]

    arcs = []
    for clock_edge, edge in itertools.product(("rise", "fall"), ("rise", "fall")):
        table = rows(f"{clock}_{clock_edge}_{output}_{edge}")
        arcs.append({"pin": clock, "clock_edge": clock_edge, "edge": edge,
                     "delay": [row["delay"] for row in table],
                     "transition": [row["transition"] for row in table],
                     "energy": [row["energy"] for row in table],
                     "charge": [table[0]["charge"]]})

    # average the two CLK edges, because Liberty keeps one energy table for each Q edge
    energy = {edge: [mean(values) for values in zip(*[arc["energy"] for arc in arcs if arc["edge"] == edge])]
              for edge in ("rise", "fall")}

    quiet = {
        clock: {edge: [rows(f"{clock}_{edge}_quiet_{output}{held}") for held in (0, 1)] for edge in ("rise", "fall")},
        data: {edge: [rows(f"{data}_{edge}_quiet_{clock}{level}_{output}{held}")
                      for level in (0, 1) for held in (0, 1)] for edge in ("rise", "fall")},
    }
    pins = {}
    for pin in (clock, data):
        entry = {}
        for edge in ("rise", "fall"):
            tables = quiet[pin][edge]
            switching = [arc["charge"][0] for arc in arcs if pin == clock and arc["clock_edge"] == edge]
            entry[f"{edge}_capacitance"] = mean([table[0]["charge"] for table in tables] + switching) / corner.vdd
            entry[f"{edge}_power"] = [mean(values) for values in zip(*[[row["energy"] for row in table]
                                                                       for table in tables])]
        entry["capacitance"] = (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2
        pins[pin] = entry

    leakage = rows("leakage")
    return {"kind": "clocked", "arcs": arcs, "energy": energy, "pins": pins, "leakage": leakage,
            "cell_leakage": mean(row["power"] for row in leakage)}


def run_jobs(jobs, workers, say=print):
    results, started = {}, time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(job): job for job in jobs}
        for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            job = futures[future]
            try:
                results[(job.cell, job.corner, job.name)] = future.result()
            except CharacteriseError:
                for other in futures:
                    other.cancel()
                raise
            say(f"characterise: {done}/{len(jobs)} {job.cell} {job.corner} {job.name} "
                f"({time.monotonic() - started:.0f} s, {job.cpu:.1f} s CPU)")
    return results


def costs(jobs):
    """ngspice runs and CPU seconds of each cell, over its corners."""
    found = {}
    for job in jobs:
        entry = found.setdefault(job.cell, {"runs": 0, "cpu_s": 0.0})
        entry["runs"] += 1
        entry["cpu_s"] += job.cpu
    return found


# reduce measured rows to Liberty figures

def worst(tables):
    """Per point, the longest delay and the longest transition over the side states.

    Tables are lists of rows in grid order. The transition is taken on its own rather than
    from the slowest state, because side states whose delays tie within a picosecond can
    differ by half in their transition (fr_strss_1's SET_B to Q rise at 300 fF), and the
    slowest of them then changes with the simulator's step.
    """
    if not tables:
        raise CharacteriseError("no table to choose from")
    counts = {len(rows) for rows in tables}
    if len(counts) != 1:
        raise CharacteriseError("tables of one arc differ in size")
    return [{"delay": max(row["delay"] for row in rows), "transition": max(row["transition"] for row in rows)}
            for rows in zip(*tables)]


def mean(values):
    values = list(values)
    if not values:
        raise CharacteriseError("no value to average")
    return sum(values) / len(values)


def figures(cell_logic, corner, grid, results):
    """Liberty content of one cell at one corner from the measured rows."""
    def rows(name):
        return results[(cell_logic.name, corner.name, name)]

    arcs = []
    for arc in cell_logic.arcs():
        edge = "rise" if arc.edge else "fall"
        tables = [rows(f"{arc.pin}_{edge}_{''.join(map(str, state[0]))}{state[1]}") for state in arc.states]
        chosen = worst(tables)
        energy = [mean(values) for values in zip(*[[row["energy"] for row in table] for table in tables])]
        arcs.append({"pin": arc.pin, "edge": edge, "sense": arc.sense,
                     "delay": [row["delay"] for row in chosen],
                     "transition": [row["transition"] for row in chosen],
                     "energy": energy,
                     "charge": [mean(row["charge"] for row in (table[0] for table in tables))]})

    pins = {}
    for pin in cell_logic.inputs:
        entry = {}
        for edge, name in ((1, "rise"), (0, "fall")):
            quiet = [rows(f"{pin}_{name}_quiet_{''.join(map(str, state[0]))}{state[1]}")
                     for state in cell_logic.quiet(pin, edge)]
            # an input rises on a positive arc's rising output and a negative arc's falling one
            switching = [arc["charge"][0] for arc in arcs if arc["pin"] == pin
                         and (arc["edge"] == name) == (arc["sense"] == "positive_unate")]
            charges = [table[0]["charge"] for table in quiet] + switching
            entry[f"{name}_capacitance"] = mean(charges) / corner.vdd
            entry[f"{name}_power"] = [mean(values) for values in zip(*[[row["energy"] for row in table]
                                                                       for table in quiet])] if quiet else None
        entry["capacitance"] = (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2
        pins[pin] = entry

    leakage = rows("leakage")
    return {"arcs": arcs, "pins": pins, "leakage": leakage,
            "cell_leakage": mean(row["power"] for row in leakage)}


def characterise(cells, corners, workers, netlists, build, say=print, sources=None):
    """Figures of every cell at every corner; 'sources' maps a cell to a netlist of its own."""
    tables = logic.load()
    unknown = [cell for cell in cells if cell not in tables]
    if unknown:
        raise CharacteriseError(f"{', '.join(unknown)} not in {logic.TABLE.name}")
    stray = sorted(set(sources or {}) - set(cells))
    if stray:
        raise CharacteriseError(f"a netlist is given for {', '.join(stray)}, which is not characterised")
    grids = {corner: kit_grid(CORNERS[corner]) for corner in corners}
    jobs = []
    for cell, corner in itertools.product(cells, corners):
        folder = Path(build) / corner / cell
        if folder.exists():
            shutil.rmtree(folder)
        netlist = Path((sources or {}).get(cell) or Path(netlists) / f"{cell}.spice")
        making = clocked_jobs_for if isinstance(tables[cell], logic.Clocked) else jobs_for
        jobs += making(tables[cell], netlist, CORNERS[corner], grids[corner], folder)
    say(f"characterise: {len(jobs)} ngspice runs for {len(cells)} cells at {', '.join(corners)} on {workers} workers")
    results = run_jobs(jobs, workers, say)
    spent = costs(jobs)
    for cell, entry in spent.items():
        say(f"characterise: {cell} took {entry['runs']} ngspice runs and {entry['cpu_s'] / 60:.2f} "
            f"core-minutes at {', '.join(corners)}")
    found = {}
    for corner in corners:
        found[corner] = {}
        for cell in cells:
            reduce = clocked_figures if isinstance(tables[cell], logic.Clocked) else figures
            found[corner][cell] = reduce(tables[cell], CORNERS[corner], grids[corner], results)
    return found, grids, spent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="a netlist of one cell in place of NETLISTS/CELL.spice")
    parser.add_argument("--build", default=str(ROOT / "build" / "characterise"))
    parser.add_argument("--out", default=str(ROOT / "build" / "characterise" / "figures.json"))
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    corners = args.corner or ["tt", "ss"]
    sources = {}
    for entry in args.netlist:
        cell, _, path = entry.partition("=")
        if not cell or not path:
            parser.error(f"--netlist takes CELL=PATH, not {entry!r}")
        sources[cell] = path
    try:
        found, grids, spent = characterise(args.cells, corners, args.workers, args.netlists, args.build,
                                           sources=sources)
    except (CharacteriseError, logic.LogicError) as error:
        print(f"characterise: FAIL: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps({"grids": grids, "cells": found, "cost": spent}, indent=1))
    print(f"characterise: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
