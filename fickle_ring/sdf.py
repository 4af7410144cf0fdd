"""SDF of a routed block for Icarus Verilog."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from fickle_ring import ROOT

KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
KIT_LIBERTY_FOLDER = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
DIGITS = 3
TIMEOUT = 600
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}

# OpenSTA roles that write_sdf turns into IOPATH entries
IOPATH_ROLES = {"combinational", "tristate enable", "tristate disable", "Reg Clk to Q",
                "Reg Set/Clr", "Latch En to Q", "Latch D to Q"}
HEADER_ITEMS = {"SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER",
                "VOLTAGE", "PROCESS", "TEMPERATURE", "TIMESCALE"}
OPERATING_CONDITIONS = ("VOLTAGE", "PROCESS", "TEMPERATURE")
EDGES = {"rise": "posedge", "fall": "negedge"}

# Icarus reads these words as SDF keywords in any case, so they cannot name an instance or a port
ICARUS_KEYWORDS = {"absolute", "cell", "celltype", "date", "delay", "delayfile", "design",
                   "divider", "hold", "increment", "interconnect", "instance", "iopath",
                   "negedge", "posedge", "process", "program", "recovery", "removal",
                   "sdfversion", "setup", "setuphold", "temperature", "timescale",
                   "timingcheck", "vendor", "version", "voltage", "width"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*$")
NUMBER = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
TRIPLE = re.compile(rf"({NUMBER})?:({NUMBER})?:({NUMBER})?$")

# The Tcl side tags every line it prints, so an untagged line is one of OpenSTA's messages.
SCRIPT = r"""
proc fail {message} {
    puts "@@error\t$message"
    exit 2
}

foreach library [list $env(FR_KIT_LIBERTY) $env(FR_LIBERTY)] {
    if {[catch {read_liberty $library} message]} { fail "read_liberty $library: $message" }
}
if {[catch {read_verilog $env(FR_NETLIST)} message]} { fail "read_verilog: $message" }
if {[catch {link_design $env(FR_TOP)} message]} { fail "link_design $env(FR_TOP): $message" }
if {$env(FR_SPEF) ne ""} {
    if {[catch {read_spef $env(FR_SPEF)} message]} { fail "read_spef: $message" }
}
if {$env(FR_SDC) ne ""} {
    if {[catch {read_sdc $env(FR_SDC)} message]} { fail "read_sdc: $message" }
}
puts "@@read"

# refuse a black box, which would have no delays at all
set count 0
foreach instance [get_cells *] {
    incr count
    set master [get_property $instance ref_name]
    if {[llength [get_lib_cells -quiet */$master]] == 0} {
        puts "@@missing\t[get_full_name $instance]\t$master"
    }
}
puts "@@instances\t$count"

if {[catch {write_sdf -include_typ -no_timestamp -no_version -digits $env(FR_DIGITS) $env(FR_SDF)} message]} {
    fail "write_sdf: $message"
}
puts "@@written"

# list every arc set from an input pin, in the order in which write_sdf visits them
foreach instance [get_cells *] {
    set name [get_full_name $instance]
    set master [get_property $instance ref_name]
    foreach pin [get_pins -of_objects $instance] {
        if {[get_property $pin direction] eq "output"} { continue }
        foreach edge [get_timing_edges -from $pin] {
            set arcs {}
            foreach arc [$edge timing_arcs] {
                lappend arcs "[$arc from_edge_name]>[$arc to_edge_name]=[join [$edge arc_delays $arc] ,]"
            }
            puts "@@arc\t$name\t$master\t[get_name $pin]\t[get_name [$edge to_pin]]\t[$edge role]\t[$edge cond]\t[join $arcs { }]"
        }
    }
}
puts "@@done"
"""


class SdfError(RuntimeError):
    pass


@dataclass
class ArcSet:
    """One OpenSTA arc set of an instance, with its delays in ns by (input edge, output edge)."""
    instance: str
    cell: str
    source: str
    target: str
    role: str
    condition: str
    delays: dict = field(default_factory=dict)

    def input_edges(self):
        return {edge for edge, _ in self.delays}

    def output(self, edge):
        """(min, max) in ns of the output edge 'edge', over all input edges."""
        values = [value for (_, out), value in self.delays.items() if out == edge]
        if not values:
            return None
        return min(low for low, _ in values), max(high for _, high in values)


# OpenSTA

def parse_arc_line(line, where):
    """An ArcSet from one '@@arc' line."""
    fields = line.split("\t")
    if len(fields) != 8 or fields[0] != "@@arc":
        raise SdfError(f"{where}: cannot read the arc line '{line}'")
    arc = ArcSet(*fields[1:7])
    for item in fields[7].split():
        match = re.fullmatch(r"(rise|fall)>(rise|fall)=([^,]+),([^,]+)", item)
        if not match:
            raise SdfError(f"{where}: cannot read the arc '{item}' of {arc.instance}")
        try:
            low, high = float(match.group(3)) * 1e9, float(match.group(4)) * 1e9
        except ValueError:
            raise SdfError(f"{where}: the arc '{item}' of {arc.instance} has no number") from None
        arc.delays[(match.group(1), match.group(2))] = (low, high)
    if not arc.delays:
        raise SdfError(f"{where}: arc set {arc.source} -> {arc.target} of {arc.instance} has no arcs")
    return arc


def read_arcs(path):
    """The arc sets of an arc file, by instance, in OpenSTA's order."""
    path = Path(path)
    if not path.is_file():
        raise SdfError(f"{path}: arc file not found")
    arcs = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        arc = parse_arc_line(line, f"{path}:{number}")
        arcs.setdefault(arc.instance, []).append(arc)
    if not arcs:
        raise SdfError(f"{path}: no arc sets")
    return arcs


def kit_liberty(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SdfError("PDK_ROOT is not set")
    if corner not in KIT_LIBERTY:
        raise SdfError(f"unknown corner {corner}; the corners are {', '.join(KIT_LIBERTY)}")
    return Path(root) / KIT_LIBERTY_FOLDER / KIT_LIBERTY[corner]


def run_sta(netlist, top, kit, liberty, raw, spef=None, sdc=None, sta="sta", timeout=TIMEOUT):
    """Write OpenSTA's SDF to 'raw' and its arc sets beside it."""
    found = shutil.which(sta)
    if found is None:
        raise SdfError(f"{sta} not found; OpenSTA writes the SDF")
    inputs = {"netlist": netlist, "kit Liberty": kit, "Liberty": liberty}
    inputs.update({name: path for name, path in (("SPEF", spef), ("SDC", sdc)) if path})
    for name, path in inputs.items():
        if not Path(path).is_file():
            raise SdfError(f"{path}: {name} not found")

    raw = Path(raw)
    raw.parent.mkdir(parents=True, exist_ok=True)
    raw.unlink(missing_ok=True)
    script = raw.with_suffix(".tcl")
    script.write_text(SCRIPT)
    environment = dict(os.environ, FR_KIT_LIBERTY=str(kit), FR_LIBERTY=str(liberty),
                       FR_NETLIST=str(netlist), FR_TOP=top, FR_SPEF=str(spef or ""),
                       FR_SDC=str(sdc or ""), FR_SDF=str(raw), FR_DIGITS=str(DIGITS))
    try:
        result = subprocess.run([found, "-no_init", "-no_splash", "-exit", str(script)],
                                env=environment, capture_output=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SdfError(f"sta timed out after {timeout} s") from None
    output = (result.stdout + result.stderr).decode(errors="replace").splitlines()
    raw.with_suffix(".log").write_text("\n".join(output) + "\n")

    failure = next((line.split("\t", 1)[1] for line in output if line.startswith("@@error\t")), None)
    if failure is not None:
        raise SdfError(f"OpenSTA failed: {failure}")
    tail = " | ".join(line.strip() for line in output[-3:] if line.strip())
    if result.returncode != 0 or "@@done" not in output:
        raise SdfError(f"sta stopped with exit code {result.returncode} before listing every arc: {tail}")

    missing = [line.split("\t")[1:] for line in output if line.startswith("@@missing\t")]
    if missing:
        names = ", ".join(f"{instance} ({master})" for instance, master in missing[:10])
        raise SdfError(f"{len(missing)} instances have no Liberty cell: {names}")
    if not raw.is_file():
        raise SdfError(f"write_sdf left no {raw}")

    # a warning here, for example on a SPEF net that is not found, would change the delays
    messages = [line.strip() for line in output if not line.startswith("@@") and line.strip()]
    if messages:
        raise SdfError(f"OpenSTA printed {len(messages)} messages, the first: {'; '.join(messages[:5])}")

    arc_lines = [line for line in output if line.startswith("@@arc\t")]
    raw.with_suffix(".arcs").write_text(
        f"# arc sets of {Path(netlist).name}, listed by OpenSTA for fickle_ring/sdf.py\n"
        + "\n".join(arc_lines) + "\n")


# SDF text

def tokens(text, source):
    """Parentheses, quoted strings and words of an SDF file, with their line numbers."""
    found = []
    line, position = 1, 0
    while position < len(text):
        character = text[position]
        if character == "\n":
            line += 1
            position += 1
        elif character.isspace():
            position += 1
        elif text.startswith("//", position):
            end = text.find("\n", position)
            position = len(text) if end < 0 else end
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise SdfError(f"{source}:{line}: unterminated comment")
            line += text.count("\n", position, end)
            position = end + 2
        elif character in "()":
            found.append((character, line))
            position += 1
        elif character == '"':
            end = text.find('"', position + 1)
            if end < 0:
                raise SdfError(f"{source}:{line}: unterminated string")
            found.append((text[position:end + 1], line))
            line += text.count("\n", position, end)
            position = end + 1
        else:
            end = position
            while end < len(text) and not text[end].isspace() and text[end] not in '()"':
                end += 2 if text[end] == "\\" else 1
            found.append((text[position:end], line))
            position = end
    return found


@dataclass
class Node:
    head: str
    items: list
    line: int

    def lists(self, head=None):
        return [item for item in self.items if isinstance(item, Node) and (head is None or item.head == head)]

    def words(self):
        return [item for item in self.items if isinstance(item, str)]


def parse(text, source):
    """The DELAYFILE of an SDF text as a tree of Nodes; words stay strings, '()' is an empty Node."""
    stream = tokens(text, source)
    if not stream:
        raise SdfError(f"{source}: empty file")
    position = 0

    def read_list():
        nonlocal position
        _, line = stream[position]
        position += 1
        if position < len(stream) and stream[position][0] == ")":
            position += 1
            return Node("", [], line)
        if position >= len(stream) or stream[position][0] in "()":
            raise SdfError(f"{source}:{line}: a list must begin with a keyword")
        node = Node(stream[position][0], [], line)
        position += 1
        while True:
            if position >= len(stream):
                raise SdfError(f"{source}:{line}: ({node.head} is never closed")
            word, _ = stream[position]
            if word == ")":
                position += 1
                return node
            if word == "(":
                node.items.append(read_list())
            else:
                node.items.append(word)
                position += 1

    if stream[0][0] != "(":
        raise SdfError(f"{source}:{stream[0][1]}: the file does not begin with '('")
    root = read_list()
    if position != len(stream):
        raise SdfError(f"{source}:{stream[position][1]}: text after the end of the DELAYFILE")
    if root.head != "DELAYFILE":
        raise SdfError(f"{source}:{root.line}: the file is a {root.head}, not a DELAYFILE")
    return root


def triple(node, source, what):
    """(min, typ, max) of a delay value '(a:b:c)'; a missing typical value fails."""
    where = f"{source}:{node.line}"
    if not isinstance(node, Node) or node.head == "" or node.items:
        raise SdfError(f"{where}: {what} has no value triple")
    match = TRIPLE.match(node.head)
    if not match:
        raise SdfError(f"{where}: {what} has the value '{node.head}', which is no min:typ:max triple")
    low, typical, high = match.groups()
    if typical is None:
        raise SdfError(f"{where}: {what} has no typical value ({node.head}), which Icarus skips "
                       f"without a message")
    if low is None or high is None:
        raise SdfError(f"{where}: {what} has an incomplete triple ({node.head})")
    return float(low), float(typical), float(high)


def tolerance(word):
    """Half a unit of the last digit written in each number of a triple."""
    decimals = [len(part.split(".")[1].split("e")[0].split("E")[0]) if "." in part else 0
                for part in word.split(":") if part]
    return 0.5 * 10 ** -min(decimals) + 1e-9


def port_name(word, source, line, what):
    """A port or instance path that Icarus can read."""
    if "\\" in word:
        raise SdfError(f"{source}:{line}: {what} '{word}' is escaped, which Icarus cannot read")
    for part in re.split(r"[/.]", re.sub(r"\[\d+\]$", "", word)):
        if not NAME.match(part):
            raise SdfError(f"{source}:{line}: {what} '{word}' is no plain name")
        if part.lower() in ICARUS_KEYWORDS:
            raise SdfError(f"{source}:{line}: {what} '{word}' is an SDF keyword to Icarus, which "
                           f"then cannot read the file")
    return word


def time_scale(node, source):
    word = "".join(node.words())
    match = re.fullmatch(rf"({NUMBER})\s*(fs|ps|ns|us)", word)
    if not match:
        raise SdfError(f"{source}:{node.line}: cannot read the TIMESCALE '{word}'")
    return float(match.group(1)) * TIME_UNITS[match.group(2)]


# cleaning

@dataclass
class Entry:
    """An IOPATH of a cell: ports, whether it stands in a COND, its values and their node."""
    source: str
    target: str
    conditional: bool
    values: list
    node: Node
    line: int


def operating_condition(node, source):
    """VOLTAGE, PROCESS or TEMPERATURE with its single value as the typical one."""
    where = f"{source}:{node.line}"
    if len(node.items) != 1:
        raise SdfError(f"{where}: cannot read ({node.head} ...)")
    item = node.items[0]
    quoted = isinstance(item, str) and item.startswith('"')
    word = None
    if isinstance(item, str):
        word = item[1:-1] if quoted else item
    elif not item.items:
        word = item.head
    if word is None:
        raise SdfError(f"{where}: cannot read ({node.head} ...)")
    if re.fullmatch(NUMBER, word):
        return node
    match = TRIPLE.match(word)
    values = {value for value in match.groups() if value is not None} if match else set()
    if not values:
        raise SdfError(f"{where}: cannot read the {node.head} value '{word}'")
    if len({float(value) for value in values}) != 1:
        raise SdfError(f"{where}: {node.head} spans {word}; one corner a file is expected")
    value = values.pop()
    written = f"{value}:{value}:{value}"
    if quoted:
        written = f'"{written}"'
    return Node(node.head, [written if isinstance(item, str) else Node(written, [], node.line)], node.line)


def entries(absolute, source, scale):
    """The IOPATH entries of an ABSOLUTE block; checks INTERCONNECT values on the way."""
    found = []
    for item in absolute.items:
        if not isinstance(item, Node):
            raise SdfError(f"{source}:{absolute.line}: stray word '{item}' in ABSOLUTE")
        conditional = item.head == "COND"
        path = item
        if conditional:
            inner = item.lists("IOPATH")
            if len(inner) != 1 or item.items[-1] is not inner[0]:
                raise SdfError(f"{source}:{item.line}: a COND without one IOPATH")
            path = inner[0]
        if path.head == "INTERCONNECT":
            words = path.words()
            if len(words) != 2:
                raise SdfError(f"{source}:{path.line}: an INTERCONNECT needs two ports")
            for word in words:
                port_name(word, source, path.line, "the port")
            delays = path.lists()
            if not 1 <= len(delays) <= 2:
                raise SdfError(f"{source}:{path.line}: an INTERCONNECT with {len(delays)} values")
            for delay in delays:
                triple(delay, source, "the INTERCONNECT")
            continue
        if path.head != "IOPATH":
            raise SdfError(f"{source}:{path.line}: ({path.head} ...) in ABSOLUTE is not read")
        if len(path.items) < 3 or not all(isinstance(word, str) for word in path.items[:2]):
            raise SdfError(f"{source}:{path.line}: an IOPATH needs two plain ports and its values; "
                           f"an edge on a port is not expected from OpenSTA")
        start, end = path.items[:2]
        delays = path.items[2:]
        if not 1 <= len(delays) <= 2 or not all(isinstance(delay, Node) for delay in delays):
            raise SdfError(f"{source}:{path.line}: an IOPATH with {len(delays)} values; rise and "
                           f"fall, or one value for both, are read")
        values = [tuple(value * scale for value in triple(delay, source, f"IOPATH {start} {end}"))
                  + (tolerance(delay.head) * scale,) for delay in delays]
        found.append(Entry(port_name(start, source, path.line, "the port"),
                           port_name(end, source, path.line, "the port"),
                           conditional, values, path, path.line))
    return found


def check_values(entry, arc, source):
    """The entry's rise and fall triples must be the arc set's delays."""
    where = f"{source}:{entry.line}"
    values = entry.values if len(entry.values) == 2 else entry.values * 2
    for edge, (low, typical, high, allowed) in zip(("rise", "fall"), values):
        delay = arc.output(edge)
        if delay is None:
            raise SdfError(f"{where}: {arc.instance} {entry.source} -> {entry.target} has a {edge} "
                           f"value, and OpenSTA's arc set has no {edge} arc")
        if abs(low - delay[0]) > allowed or abs(high - delay[1]) > allowed \
                or not delay[0] - allowed <= typical <= delay[1] + allowed:
            raise SdfError(f"{where}: {arc.instance} {entry.source} -> {entry.target} {edge} is "
                           f"{low:g}:{typical:g}:{high:g} ns, and OpenSTA's arc set in this place "
                           f"gives {delay[0]:g} to {delay[1]:g} ns; the lines are not in "
                           f"OpenSTA's order")


def label_cell(cell, instance, entries_found, arcs, source):
    """Pair the cell's IOPATH entries with OpenSTA's arc sets and put edges on repeated pin pairs."""
    sets = [arc for arc in arcs.get(instance, []) if arc.role in IOPATH_ROLES]
    pairs = {}
    for entry in entries_found:
        pairs.setdefault((entry.source, entry.target), [[], []])[0].append(entry)
    for arc in sets:
        pairs.setdefault((arc.source, arc.target), [[], []])[1].append(arc)

    labelled = 0
    for (start, end), (lines, arc_sets) in pairs.items():
        where = f"{source}:{lines[0].line if lines else cell.line}"
        if len(lines) != len(arc_sets):
            raise SdfError(f"{where}: {instance} has {len(lines)} IOPATH entries {start} -> {end}, "
                           f"and OpenSTA has {len(arc_sets)} arc sets")
        for entry, arc in zip(lines, arc_sets):
            if entry.conditional and not arc.condition:
                raise SdfError(f"{source}:{entry.line}: {instance} {start} -> {end} is a COND entry "
                               f"where OpenSTA has an arc set without a condition")
            check_values(entry, arc, source)

        # Icarus applies a plain IOPATH to every path of its ports, so the last of two plain
        # lines would set both edges. Each must name the edge of its own arc set.
        plain = [(entry, arc) for entry, arc in zip(lines, arc_sets) if not entry.conditional]
        if not plain and lines:
            raise SdfError(f"{where}: {instance} {start} -> {end} has only COND entries, which "
                           f"Icarus ignores, so the path would keep its model's delay")
        if len(plain) > 1:
            edges = [arc.input_edges() for _, arc in plain]
            if any(len(edge) != 1 for edge in edges) or len({min(edge) for edge in edges}) != len(plain):
                raise SdfError(f"{where}: {instance} has {len(plain)} plain IOPATH entries "
                               f"{start} -> {end} that no input edge tells apart")
            for (entry, _), edge in zip(plain, edges):
                entry.node.items[0] = Node(EDGES[min(edge)], [start], entry.line)
                labelled += 1

    # drop COND entries, which Icarus ignores, once every pin pair has a plain entry
    for delay in cell.lists("DELAY"):
        for absolute in delay.lists("ABSOLUTE"):
            absolute.items = [item for item in absolute.items if item.head != "COND"]
    return labelled


def clean(text, arcs, source="SDF"):
    """Return the SDF text for Icarus, and counts of what changed."""
    root = parse(text, source)
    counts = {"cells": 0, "iopaths": 0, "edges": 0, "conds": 0, "timingchecks": 0, "header": 0}
    scale = None
    seen = set()
    kept = []
    for item in root.items:
        if not isinstance(item, Node):
            raise SdfError(f"{source}:{root.line}: stray word '{item}' in DELAYFILE")
        if item.head in HEADER_ITEMS:
            if item.head in OPERATING_CONDITIONS:
                changed = operating_condition(item, source)
                counts["header"] += changed is not item
                item = changed
            if item.head == "TIMESCALE":
                scale = time_scale(item, source)
            if item.head == "DIVIDER" and item.words() != ["/"]:
                raise SdfError(f"{source}:{item.line}: the divider is {item.words()}, not /")
            kept.append(item)
            continue
        if item.head != "CELL":
            raise SdfError(f"{source}:{item.line}: ({item.head} ...) is not read")
        if scale is None:
            raise SdfError(f"{source}:{item.line}: a CELL before the TIMESCALE")
        kept.append(item)
        counts["cells"] += 1

        # cell type and instance
        types, instances = item.lists("CELLTYPE"), item.lists("INSTANCE")
        if len(types) != 1 or len(instances) != 1 or len(types[0].words()) != 1 \
                or len(instances[0].words()) > 1:
            raise SdfError(f"{source}:{item.line}: a CELL needs one CELLTYPE and one INSTANCE")
        instance = instances[0].words()[0] if instances[0].words() else ""
        if instance:
            port_name(instance, source, item.line, "the instance")
        if instance in seen:
            raise SdfError(f"{source}:{item.line}: instance '{instance}' has two CELL entries")
        seen.add(instance)
        cell_type = types[0].words()[0].strip('"')
        listed = {arc.cell for arc in arcs.get(instance, [])}
        if listed - {cell_type}:
            raise SdfError(f"{source}:{item.line}: {instance} is a {cell_type} here and a "
                           f"{', '.join(sorted(listed))} in OpenSTA's arc list")

        # delays and timing checks
        found = []
        for part in item.lists():
            if part.head in ("CELLTYPE", "INSTANCE"):
                continue
            if part.head == "TIMINGCHECK":
                counts["timingchecks"] += 1
                continue
            if part.head != "DELAY":
                raise SdfError(f"{source}:{part.line}: ({part.head} ...) in a CELL is not read")
            for absolute in part.items:
                if not isinstance(absolute, Node) or absolute.head != "ABSOLUTE":
                    head = absolute.head if isinstance(absolute, Node) else absolute
                    raise SdfError(f"{source}:{part.line}: ({head} ...) in DELAY is not read")
                found += entries(absolute, source, scale)
        if any(not isinstance(part, Node) for part in item.items):
            raise SdfError(f"{source}:{item.line}: stray word in CELL")
        item.items = [part for part in item.items if part.head != "TIMINGCHECK"]
        counts["iopaths"] += sum(not entry.conditional for entry in found)
        counts["conds"] += sum(entry.conditional for entry in found)
        if instance:
            counts["edges"] += label_cell(item, instance, found, arcs, source)
        elif found:
            raise SdfError(f"{source}:{item.line}: IOPATH entries on the top cell")

    # every arc set that write_sdf turns into an IOPATH must have been met
    missing = sorted(instance for instance, sets in arcs.items()
                     if instance not in seen and any(arc.role in IOPATH_ROLES for arc in sets))
    if missing:
        raise SdfError(f"{source}: no CELL for {len(missing)} instances with delays, "
                       f"first {', '.join(missing[:5])}")
    if scale is None:
        raise SdfError(f"{source}: no TIMESCALE")
    root.items = kept
    return write(root), counts


def write(root):
    """SDF text of a tree, laid out as OpenSTA lays it out."""
    blocks = {"DELAYFILE", "CELL", "DELAY", "ABSOLUTE"}
    lines = ["// Written by fickle_ring/sdf.py from OpenSTA's write_sdf for Icarus Verilog"]

    def inline(node):
        if node.head == "" and not node.items:
            return "()"
        parts = [node.head] + [inline(item) if isinstance(item, Node) else item for item in node.items]
        return "(" + " ".join(part for part in parts if part) + ")" if node.items else f"({node.head})"

    def emit(node, depth):
        if node.head not in blocks:
            lines.append(" " * depth + inline(node))
            return
        lines.append(" " * depth + f"({node.head}")
        for item in node.items:
            emit(item, depth + 1)
        lines.append(" " * depth + ")")

    emit(root, 0)
    return "\n".join(lines) + "\n"


# command line

def clean_file(raw, arcs, out):
    """Clean the SDF file 'raw' against the arc file 'arcs' into 'out'; returns the counts."""
    raw, out = Path(raw), Path(out)
    if not raw.is_file():
        raise SdfError(f"{raw}: SDF not found")
    text, counts = clean(raw.read_text(), read_arcs(arcs), raw.name)
    out.write_text(text)
    return counts


def write_block(corner, netlist, spef, out, top="fr_trng", sdc=None, liberty=None):
    """Write OpenSTA's SDF of the block at 'corner' beside 'out' and its cleaned form to 'out'."""
    out = Path(out)
    kit = kit_liberty(corner)
    liberty = Path(liberty or ROOT / "lib" / f"fickle_ring_{corner}.lib")
    raw = out.with_name(out.stem + ".raw.sdf")
    print(f"sdf: OpenSTA writes {raw.name} of {top} at {corner} from {Path(netlist).name}"
          + (f" and {Path(spef).name}" if spef else ""), flush=True)
    run_sta(netlist, top, kit, liberty, raw, spef=spef, sdc=sdc)
    counts = clean_file(raw, raw.with_suffix(".arcs"), out)
    print(f"sdf: {out.name}: {counts['cells']} cells, {counts['iopaths']} IOPATH entries, "
          f"{counts['edges']} given their input edge, {counts['conds']} COND entries and "
          f"{counts['timingchecks']} TIMINGCHECK blocks dropped, {counts['header']} header "
          f"values given a typical value", flush=True)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=sorted(KIT_LIBERTY))
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--spef")
    parser.add_argument("--sdc")
    parser.add_argument("--top", default="fr_trng")
    parser.add_argument("--liberty", help="the library's Liberty file, lib/fickle_ring_CORNER.lib by default")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        write_block(args.corner, args.netlist, args.spef, args.out, args.top, args.sdc, args.liberty)
    except SdfError as error:
        print(f"sdf: {error}", file=sys.stderr)
        Path(args.out).unlink(missing_ok=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
