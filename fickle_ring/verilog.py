"""Verilog models written from the Liberty statetables."""

import argparse
import itertools
import re
import sys
from pathlib import Path

from fickle_ring import ROOT

# sequential UDPs are only required to take nine inputs (IEEE 1364)
MAX_UDP_INPUTS = 9

TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
LOAD_UNITS = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
PATH_OPERATORS = {"positive_unate": "=>", "negative_unate": "-=>", "non_unate": "*>"}
EDGE_PATHS = {"rising_edge": "posedge", "falling_edge": "negedge"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
EDGE_SYMBOLS = ("R", "F", "~R", "~F")
# input transitions that a UDP edge row can name, with the levels before and after
TRANSITIONS = {"(01)": ("0", "1"), "(10)": ("1", "0"), "(0x)": ("0", "x"), "(x1)": ("x", "1"),
               "(1x)": ("1", "x"), "(x0)": ("x", "0")}
CONSTRAINT_KINDS = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")


class VerilogError(RuntimeError):
    pass


def text(value):
    return str(getattr(value, "value", value)).strip()


def source_name(path):
    return Path(path).name


def read_liberty(path, error=VerilogError):
    """Return the library group of the Liberty file 'path', raising 'error' if it is unreadable."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: Liberty file not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as exc:
        words = str(exc).strip() or type(exc).__name__
        raise error(f"{path}: liberty-parser cannot read it: {words}") from None
    if library.group_name != "library":
        raise error(f"{path}: the top group is {library.group_name}, not library")
    return library


# read Liberty boolean functions

def to_verilog(tree, names=None):
    """A Verilog expression of a sympy tree from liberty-parser."""
    import sympy

    names = names or {}
    if isinstance(tree, sympy.Symbol):
        return names.get(tree.name, tree.name)
    if tree in (sympy.true, sympy.false):
        return "1'b1" if tree == sympy.true else "1'b0"
    if isinstance(tree, sympy.Not):
        return "~" + to_verilog(tree.args[0], names)
    operator = {sympy.And: " & ", sympy.Or: " | ", sympy.Xor: " ^ "}.get(tree.func)
    if operator is None:
        raise VerilogError(f"no Verilog form for {tree}")
    return "(" + operator.join(to_verilog(argument, names) for argument in tree.args) + ")"


# turn statetables into UDP rows

def read_statetable(cell, group):
    """Return the inputs, the internal node and the rows of a statetable group."""
    if len(group.args) != 2:
        raise VerilogError(f"{cell}: statetable needs an input list and a node list")
    inputs = text(group.args[0]).split()
    nodes = text(group.args[1]).split()
    if len(nodes) != 1:
        raise VerilogError(f"{cell}: statetable has {len(nodes)} internal nodes; "
                           "only one is supported")
    if not inputs:
        raise VerilogError(f"{cell}: statetable has no inputs")
    if len(inputs) > MAX_UDP_INPUTS:
        raise VerilogError(f"{cell}: statetable has {len(inputs)} inputs, "
                           f"a UDP takes at most {MAX_UDP_INPUTS}")
    table = group.get("table")
    if table is None:
        raise VerilogError(f"{cell}: statetable has no table")

    rows = []
    body = re.sub(r"\\\s*\n", " ", text(table))
    for number, row in enumerate(body.split(","), start=1):
        fields = row.split(":")
        problem = None
        if len(fields) != 3:
            problem = "it does not have three fields"
        else:
            present, current, following = (field.split() for field in fields)
            if len(present) != len(inputs):
                problem = f"it has {len(present)} input values for {len(inputs)} inputs"
            elif any(value not in ("L", "H", "-") + EDGE_SYMBOLS for value in present):
                problem = "input values must be L, H, R, F, ~R, ~F or -"
            elif len(current) != 1 or current[0] not in ("L", "H", "-"):
                problem = "the present state must be L, H or -"
            elif len(following) != 1 or following[0] not in ("L", "H", "N", "X"):
                problem = "the next state must be L, H, N or X"
        if problem:
            raise VerilogError(f"{cell}: statetable row {number} '{' '.join(row.split())}' "
                               f"cannot be read: {problem}")
        rows.append((present, current[0], following[0]))
    return inputs, nodes[0], rows


def next_states(cell, inputs, rows):
    """Map every known input vector and present state to the next state, '0' or '1' or 'x'."""
    level = {"L": "0", "H": "1"}
    known = {}
    for vector in itertools.product("01", repeat=len(inputs)):
        for state in "01":
            results = set()
            for present, current, following in rows:
                if all(symbol == "-" or level[symbol] == value
                       for symbol, value in zip(present, vector)) and \
                        (current == "-" or level[current] == state):
                    results.add({"L": "0", "H": "1", "N": state, "X": "x"}[following])
            where = " ".join(f"{name}={value}" for name, value in zip(inputs, vector))
            if not results:
                raise VerilogError(f"{cell}: statetable gives no next state for {where} "
                                   f"with {state} held")
            if len(results) > 1:
                raise VerilogError(f"{cell}: statetable rows disagree for {where} "
                                   f"with {state} held")
            known[vector, state] = results.pop()
    return known


def udp_rows(known, count):
    """Return the UDP table rows; an unknown resolves only where every resolution agrees."""
    def resolve(vector, state):
        choices = [("0", "1") if value == "x" else (value,) for value in vector]
        states = ("0", "1") if state == "x" else (state,)
        results = {known[option, held] for option in itertools.product(*choices)
                   for held in states}
        return results.pop() if len(results) == 1 else "x"

    lines = []
    for vector in itertools.product("01x", repeat=count):
        outcome = {state: resolve(vector, state) for state in "01x"}
        columns = " ".join(vector)
        if len(set(outcome.values())) == 1 and outcome["0"] != "x":
            lines.append(f"{columns} : ? : {outcome['0']};")
            continue
        if outcome == {"0": "0", "1": "1", "x": "x"}:
            lines.append(f"{columns} : ? : -;")
            continue
        for state in "01x":
            if outcome[state] != "x":
                lines.append(f"{columns} : {state} : {outcome[state]};")
    return lines


def has_edges(rows):
    return any(value in EDGE_SYMBOLS for present, _, _ in rows for value in present)


def edge_next_states(cell, inputs, rows):
    """Map (levels before, levels after, state) to the next state, for one input moving at a time.

    A row that names the moving input's edge wins over a row that names only its new level,
    as a clock's edge rows win over its holding rows.
    """
    level = {"L": "0", "H": "1"}
    known = {}
    for before in itertools.product("01", repeat=len(inputs)):
        for moved in range(len(inputs)):
            after = before[:moved] + ("1" if before[moved] == "0" else "0",) + before[moved + 1:]
            for state in "01":
                edge_rows, level_rows = set(), set()
                for present, current, following in rows:
                    fits, named = True, False
                    for symbol, old, new in zip(present, before, after):
                        pair = old + new
                        if symbol in level:
                            fits &= level[symbol] == new
                        elif symbol in EDGE_SYMBOLS:
                            rising, falling = pair == "01", pair == "10"
                            fits &= {"R": rising, "F": falling, "~R": not rising, "~F": not falling}[symbol]
                            named |= symbol in ("R", "F")
                    if fits and (current == "-" or level[current] == state):
                        result = {"L": "0", "H": "1", "N": state, "X": "x"}[following]
                        (edge_rows if named else level_rows).add(result)
                results = edge_rows or level_rows
                where = f"{inputs[moved]} {'rising' if after[moved] == '1' else 'falling'} with " + \
                    " ".join(f"{name}={value}" for name, value in zip(inputs, before) if name != inputs[moved])
                if not results:
                    raise VerilogError(f"{cell}: statetable gives no next state for {where}, {state} held")
                if len(results) > 1:
                    raise VerilogError(f"{cell}: statetable rows disagree for {where}, {state} held")
                known[before, after, state] = results.pop()
    return known


def edge_udp_rows(known, count):
    """UDP rows of every input transition, with a notifier column last that makes the state x.

    A transition from or to x resolves only where every resolution agrees, and so does an
    input held at x.
    """
    def resolve(moved, transition, others, state):
        old, new = TRANSITIONS[transition]
        results = set()
        for old_level, new_level in itertools.product(("0", "1") if old == "x" else (old,),
                                                      ("0", "1") if new == "x" else (new,)):
            for rest in itertools.product(*[("0", "1") if value == "x" else (value,) for value in others]):
                before = rest[:moved] + (old_level,) + rest[moved:]
                after = rest[:moved] + (new_level,) + rest[moved:]
                for held in ("0", "1") if state == "x" else (state,):
                    results.add(held if before == after else known[before, after, held])
        return results.pop() if len(results) == 1 else "x"

    lines = []
    for moved in range(count):
        entries = {}
        for others in itertools.product("01x", repeat=count - 1):
            outcomes = {transition: tuple(resolve(moved, transition, others, state) for state in "01x")
                        for transition in TRANSITIONS}
            if len(set(outcomes.values())) == 1:
                outcomes = {"*": outcomes["(01)"]}
            for transition, outcome in outcomes.items():
                entries[(*others[:moved], transition, *others[moved:])] = outcome

        # merge a column that takes every level with the same outcome
        for column in range(count):
            def level(columns, value):
                return columns[:column] + (value,) + columns[column + 1:]

            merged = {}
            for columns, outcome in entries.items():
                if columns[column] in ("0", "1", "x") and \
                        all(entries.get(level(columns, value)) == outcome for value in "01x"):
                    merged[level(columns, "?")] = outcome
                else:
                    merged[columns] = outcome
            entries = merged

        for columns, outcome in entries.items():
            text = " ".join(columns) + " ?"
            if len(set(outcome)) == 1 and outcome[0] != "x":
                lines.append(f"{text} : ? : {outcome[0]};")
            elif outcome == ("0", "1", "x"):
                lines.append(f"{text} : ? : -;")
            else:
                lines += [f"{text} : {state} : {value};" for state, value in zip("01x", outcome) if value != "x"]
    lines.append(" ".join(["?"] * count) + " * : ? : x;")
    return lines


# read timing tables

def library_units(library, path):
    unit = text(library.get("time_unit", "1ns"))
    match = re.fullmatch(r"(\d+(?:\.\d+)?)\s*(fs|ps|ns|us)", unit)
    if not match:
        raise VerilogError(f"{path}: time_unit {unit} cannot be read")
    time_scale = float(match.group(1)) * TIME_UNITS[match.group(2)]
    load = library.get("capacitive_load_unit")
    if not load or len(load) != 2 or text(load[1]).lower() not in LOAD_UNITS:
        raise VerilogError(f"{path}: capacitive_load_unit is missing or cannot be read")
    load_scale = float(text(load[0])) * LOAD_UNITS[text(load[1]).lower()]
    return time_scale, load_scale


def numbers(attribute):
    return [item.strip() for item in text(attribute[0]).split(",")]


def grid_entry(cell, arc, table, templates):
    """Return the value text at (index_1[1], index_2[1]) and the input slew and load there."""
    name = table.group_name
    template = templates.get(text(table.args[0])) if table.args else None
    if template is None:
        raise VerilogError(f"{cell}: {arc} {name} has no known table template")
    axes = {}
    for axis in ("1", "2"):
        variable = template.get(f"variable_{axis}")
        index = table.get(f"index_{axis}") or template.get(f"index_{axis}")
        if variable is None or index is None:
            raise VerilogError(f"{cell}: {arc} {name} is not a two-dimensional table")
        axes[text(variable)] = numbers(index)
    slew = next((axes[key] for key in SLEW_VARIABLES if key in axes), None)
    load = next((axes[key] for key in LOAD_VARIABLES if key in axes), None)
    if slew is None or load is None:
        raise VerilogError(f"{cell}: {arc} {name} is not indexed by input slew and load")

    rows = [[item.strip() for item in text(row).split(",")] for row in table.get("values") or []]
    first = numbers(table.get("index_1") or template.get("index_1"))
    second = numbers(table.get("index_2") or template.get("index_2"))
    if len(first) < 2 or len(second) < 2 or len(rows) != len(first) or \
            any(len(row) != len(second) for row in rows):
        raise VerilogError(f"{cell}: {arc} {name} values do not fit its indices")
    try:
        float(rows[1][1])
    except ValueError:
        raise VerilogError(f"{cell}: {arc} {name} value {rows[1][1]} is not a number") from None
    return rows[1][1], (float(slew[1]), float(load[1]))


# write models

def pins_of(cell, name):
    out = []
    for group in cell.get_groups("pin"):
        for argument in group.args:
            pin = text(argument)
            if not NAME.match(pin):
                raise VerilogError(f"{name}: pin name {pin} is not a plain Verilog name")
            out.append((pin, text(group.get("direction", "")), group))
    for kind in ("bus", "bundle", "ff", "latch", "ff_bank", "latch_bank"):
        if cell.get_groups(kind):
            raise VerilogError(f"{name}: {kind} groups are not supported")
    for pin, direction, _ in out:
        if direction not in ("input", "output", "internal"):
            raise VerilogError(f"{name}: pin {pin} has direction '{direction}', "
                               "only input, output and internal are supported")
    return out


def expression(name, where, value, known):
    """Return the sympy tree of a function or condition that uses only the 'known' names."""
    from liberty.boolean_functions import parse_boolean_function

    try:
        tree = parse_boolean_function(text(value))
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise VerilogError(f"{name}: {where} '{text(value)}' cannot be read: {reason}") from None
    unknown = sorted({symbol.name for symbol in tree.free_symbols} - set(known))
    if unknown:
        raise VerilogError(f"{name}: {where} uses {', '.join(unknown)}, "
                           "which is no input pin or internal node")
    return tree


def primitive(name, statetable, pins, known):
    """Return the UDP lines of a statetable, its instance line, its node, rows and inputs."""
    inputs, node, rows = read_statetable(name, statetable)
    input_names = [pin for pin, direction, _ in pins if direction == "input"]
    unknown = [pin for pin in inputs if pin not in input_names]
    if unknown:
        raise VerilogError(f"{name}: statetable inputs {', '.join(unknown)} are not input pins")
    if not NAME.match(node) or any(node == pin for pin, direction, _ in pins
                                   if direction != "internal"):
        raise VerilogError(f"{name}: internal node {node} cannot be a Verilog wire")

    # let the functions name the node or an internal pin on it
    known[node] = node
    for pin, direction, group in pins:
        if direction == "internal" and text(group.get("internal_node", "")) == node:
            known[pin] = node

    # give an edge table a notifier column, whose every change makes the state unknown
    edges = has_edges(rows)
    if edges and len(inputs) >= MAX_UDP_INPUTS:
        raise VerilogError(f"{name}: statetable has {len(inputs)} inputs, and with the notifier "
                           f"a UDP takes at most {MAX_UDP_INPUTS}")
    columns = inputs + ["notifier"] if edges else inputs
    lines = [
        f"primitive {name}_state ({node}, {', '.join(columns)});",
        f"    output {node};",
        f"    reg {node};",
        f"    input {', '.join(columns)};",
        "",
        f"    // {' '.join(columns)} : {node} : {node}+",
        "    table",
    ]
    table = edge_udp_rows(edge_next_states(name, inputs, rows), len(inputs)) if edges else \
        udp_rows(next_states(name, inputs, rows), len(inputs))
    lines += ["        " + row for row in table]
    lines += ["    endtable", "endprimitive", ""]
    return lines, f"    {name}_state ({node}, {', '.join(columns)});", node, rows, inputs


def specify(library, name, outputs, input_names, known, path, data=None):
    """Return the specify block with one path per timing arc, and the input slew in ns of its delays.

    An edge arc becomes an edge-sensitive path whose data source is 'data'.
    """
    time_scale, load_scale = library_units(library, path)
    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    paths = []
    points = set()
    for pin, _, group in outputs:
        for timing in group.get_groups("timing"):
            related = text(timing.get("related_pin", "")).split()
            if not related:
                raise VerilogError(f"{name}: a timing group of {pin} has no related_pin")
            for source in related:
                arc = f"{source}->{pin}"
                if source not in input_names:
                    raise VerilogError(f"{name}: {arc} starts at {source}, which is no input pin")
                kind = text(timing.get("timing_type", "combinational"))
                if kind not in ("combinational",) + tuple(EDGE_PATHS):
                    raise VerilogError(f"{name}: {arc} has timing_type {kind}; only "
                                       "combinational, rising_edge and falling_edge arcs "
                                       "become specify paths")
                sense = text(timing.get("timing_sense", ""))
                if kind == "combinational" and sense not in PATH_OPERATORS:
                    raise VerilogError(f"{name}: {arc} has timing_sense '{sense}'")
                if kind != "combinational" and not data:
                    raise VerilogError(f"{name}: {arc} is {kind}, and the statetable has no data input")

                # take the delays at the second slew and load
                delays = []
                for table_name in ("cell_rise", "cell_fall"):
                    tables = timing.get_groups(table_name)
                    if len(tables) != 1:
                        raise VerilogError(f"{name}: {arc} has {len(tables)} {table_name} tables")
                    entry, point = grid_entry(name, arc, tables[0], templates)
                    points.add(point)
                    delays.append(entry if time_scale == 1.0 else
                                  f"{float(entry) * time_scale:.12g}")

                condition = ""
                if timing.get("when") is not None:
                    tree = expression(name, f"when of {arc}", timing.get("when"), known)
                    condition = f"if ({to_verilog(tree, known)}) "
                if kind == "combinational":
                    paths.append(f"        {condition}({source} {PATH_OPERATORS[sense]} {pin}) = "
                                 f"({delays[0]}, {delays[1]});")
                else:
                    paths.append(f"        {condition}({EDGE_PATHS[kind]} {source} => ({pin} : {data})) = "
                                 f"({delays[0]}, {delays[1]});")
    if not paths:
        return [], None
    if len(points) > 1:
        raise VerilogError(f"{name}: the delay tables do not share their second slew and load")
    slew, load = points.pop()
    return [
        "",
        "    specify",
        f"        // cell_rise and cell_fall at index_1[1] and index_2[1], "
        f"{slew * time_scale:g} ns input slew and {load * load_scale:g} pF load",
        *paths,
        "    endspecify",
    ], slew * time_scale


# setup and hold windows

def interpolate(axes, values, point):
    """Bilinear value of a table at 'point', extrapolated from the end segments as STA does."""
    def weights(index, x):
        at = max(0, min(len(index) - 2, sum(1 for value in index[1:-1] if value <= x)))
        share = (x - index[at]) / (index[at + 1] - index[at])
        return at, share

    (first, second), (x, y) = axes, point
    row, a = weights(first, x)
    column, b = weights(second, y)
    return (values[row][column] * (1 - a) * (1 - b) + values[row][column + 1] * (1 - a) * b
            + values[row + 1][column] * a * (1 - b) + values[row + 1][column + 1] * a * b)


def constraint_value(name, where, table, templates, slew, time_scale):
    """A constraint table read at 'slew' ns on both pins, in ns."""
    template = templates.get(text(table.args[0])) if table.args else None
    if template is None:
        raise VerilogError(f"{name}: {where} has no known table template")
    axes = {}
    for axis in ("1", "2"):
        variable = template.get(f"variable_{axis}")
        index = table.get(f"index_{axis}") or template.get(f"index_{axis}")
        if variable is None or index is None:
            raise VerilogError(f"{name}: {where} is not a two-dimensional table")
        try:
            axes[text(variable)] = [float(value) for value in numbers(index)]
        except ValueError:
            raise VerilogError(f"{name}: {where} has an index that is not numbers") from None
    if set(axes) != {"constrained_pin_transition", "related_pin_transition"}:
        raise VerilogError(f"{name}: {where} is not indexed by the constrained and related slews")
    try:
        rows = [[float(item) for item in text(row).split(",")] for row in table.get("values") or []]
    except ValueError:
        raise VerilogError(f"{name}: {where} holds a value that is not a number") from None
    first, second = axes["constrained_pin_transition"], axes["related_pin_transition"]
    if text(template.get("variable_1")) != "constrained_pin_transition":
        rows = [list(column) for column in zip(*rows)]
    if len(first) < 2 or len(second) < 2 or len(rows) != len(first) or \
            any(len(row) != len(second) for row in rows):
        raise VerilogError(f"{name}: {where} values do not fit its indices")
    return interpolate((first, second), rows, (slew / time_scale, slew / time_scale)) * time_scale


def windows(name, clock, data, libraries, slew):
    """{corner label: {parameter: ns}} of setup and hold at each CLK edge and D edge."""
    found = {}
    for label, library, path in libraries:
        time_scale, _ = library_units(library, path)
        templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template")}
        cells = [cell for cell in library.get_groups("cell") if cell.args and text(cell.args[0]) == name]
        if len(cells) != 1:
            raise VerilogError(f"{path}: {len(cells)} cell groups of {name}")
        pins = [pin for pin in cells[0].get_groups("pin") if data in (text(argument) for argument in pin.args)]
        if len(pins) != 1:
            raise VerilogError(f"{path}: {name} has no pin {data}")
        values = {}
        for timing in pins[0].get_groups("timing"):
            kind = text(timing.get("timing_type", ""))
            if kind not in CONSTRAINT_KINDS:
                continue
            if text(timing.get("related_pin", "")) != clock:
                raise VerilogError(f"{path}: {name} {kind} of {data} is not related to {clock}")
            for edge in ("rise", "fall"):
                key = f"{kind}_{edge}".upper()
                tables = timing.get_groups(f"{edge}_constraint")
                if len(tables) != 1 or key in values:
                    raise VerilogError(f"{path}: {name} has {len(tables)} {edge}_constraint tables "
                                       f"in {'another' if key in values else 'its'} {kind}")
                values[key] = constraint_value(name, f"{kind} {edge}_constraint of {data} in {path}",
                                               tables[0], templates, slew, time_scale)
        lacking = [kind for kind in CONSTRAINT_KINDS if f"{kind}_RISE".upper() not in values]
        if lacking:
            raise VerilogError(f"{path}: {name} has no {', '.join(lacking)} on {data}")
        found[label] = values
    return found


def check_lines(name, clock, data, libraries, slew):
    """Parameters of each corner's windows and the procedural checks that use them."""
    found = windows(name, clock, data, libraries, slew)
    default = source_name(libraries[0][2])
    others = [(label, source_name(path)) for label, _, path in libraries[1:]]
    lines = ["", f"    // setup and hold windows in ns at {slew:g} ns on {data} and {clock}, from {default}"]
    lines += [f"    // or from {file} where FR_CORNER_{label.upper()} is defined" for label, file in others]
    for number, (label, _) in enumerate(others):
        lines.append(f"`{'ifdef' if number == 0 else 'elsif'} FR_CORNER_{label.upper()}")
        lines += [f"    parameter real {key} = {value:.6g};" for key, value in found[label].items()]
    if others:
        lines.append("`else")
    lines += [f"    parameter real {key} = {value:.6g};" for key, value in found[libraries[0][0]].items()]
    if others:
        lines.append("`endif")

    clock_at, data_at = f"{clock.lower()}_at", f"{data.lower()}_at"
    clock_rose, data_rose = f"{clock.lower()}_rose", f"{data.lower()}_rose"
    functions = []
    for kind in ("setup", "hold"):
        upper = kind.upper()
        functions += [
            f"    function real {kind}_window(input clock_edge, input data_edge);",
            f"        {kind}_window = clock_edge ? (data_edge ? {upper}_RISING_RISE : {upper}_RISING_FALL)",
            f"            : (data_edge ? {upper}_FALLING_RISE : {upper}_FALLING_FALL);",
            "    endfunction",
            "",
        ]
    return lines + [
        "",
        "    // Icarus parses $setup and $hold but never runs them, so the windows are checked here",
        f"    realtime {clock_at}, {data_at};",
        f"    reg {clock.lower()}_was, {clock_rose}, {data_rose};",
        "",
        "    initial begin",
        "        notifier = 1'b0;",
        f"        {clock_at} = -1.0e9;",
        f"        {data_at} = -1.0e9;",
        "    end",
        "",
        *functions,
        "    // The UDP samples D at the edge itself, so a window that stops short of the edge is",
        "    // widened to it, and a D change at the edge always violates.",
        "    function violated(input real offset);",
        "        real setup, hold;",
        "        begin",
        f"            setup = setup_window({clock_rose}, {data_rose});",
        f"            hold = hold_window({clock_rose}, {data_rose});",
        "            violated = offset == 0.0 || offset > -(setup > 0.0 ? setup : 0.0)",
        "                && offset < (hold > 0.0 ? hold : 0.0);",
        "        end",
        "    endfunction",
        "",
        f"    // stamp clean {clock} edges and check the last {data} change",
        f"    always @({clock}) begin",
        f"        if ({clock.lower()}_was === 1'b0 && {clock} === 1'b1 || "
        f"{clock.lower()}_was === 1'b1 && {clock} === 1'b0) begin",
        f"            {clock_at} = $realtime;",
        f"            {clock_rose} = {clock};",
        f"            if (violated({data_at} - {clock_at}))",
        "                notifier = !notifier;",
        "        end",
        f"        {clock.lower()}_was = {clock};",
        "    end",
        "",
        f"    // stamp {data} changes and check them against the last {clock} edge",
        f"    always @({data}) begin",
        f"        {data_at} = $realtime;",
        f"        {data_rose} = {data} === 1'b1;",
        f"        if (violated({data_at} - {clock_at}))",
        "            notifier = !notifier;",
        "    end",
    ]


def model(library, cell, path, corners=()):
    """Return the text of the Verilog model of one Liberty cell group.

    'corners' are (label, library, path) of other corners, whose setup and hold windows a
    clocked cell's model selects by a define.
    """
    name = text(cell.args[0]) if cell.args else ""
    if not NAME.match(name):
        raise VerilogError(f"{path}: cell name '{name}' is not a plain Verilog name")
    pins = pins_of(cell, name)
    outputs = [pin for pin in pins if pin[1] == "output"]
    input_names = [pin for pin, direction, _ in pins if direction == "input"]
    if not outputs:
        raise VerilogError(f"{name}: cell has no output pin")
    known = {pin: pin for pin in input_names}

    # build the state primitive
    statetables = cell.get_groups("statetable")
    if len(statetables) > 1:
        raise VerilogError(f"{name}: cell has {len(statetables)} statetables")
    functions = {pin: group.get("function") or group.get("state_function")
                 for pin, _, group in outputs}
    if not statetables and not any(functions.values()):
        raise VerilogError(f"{name}: cell has no statetable and no function")
    udp, instance, node, rows, inputs = primitive(name, statetables[0], pins, known) if statetables \
        else ([], None, None, [], [])
    clocks = [pin for at, pin in enumerate(inputs) if any(present[at] in EDGE_SYMBOLS for present, _, _ in rows)]
    data = [pin for pin in inputs if pin not in clocks]
    if clocks and (len(clocks) != 1 or len(data) != 1):
        raise VerilogError(f"{name}: a statetable with edges needs one clock and one data input, "
                           f"not {', '.join(clocks)} and {', '.join(data) or 'none'}")

    # drive each output from its function
    body = [
        "`celldefine",
        f"module {name} ({', '.join([pin for pin, _, _ in outputs] + input_names)});",
        "",
        f"    output {', '.join(pin for pin, _, _ in outputs)};",
        f"    input {', '.join(input_names)};",
        "",
    ]
    if instance:
        body += [f"    wire {node};"] + (["    reg notifier;"] if clocks else []) + ["", instance]
    for pin, _, _ in outputs:
        if functions[pin] is None:
            raise VerilogError(f"{name}: output {pin} has no function")
        tree = expression(name, f"function of {pin}", functions[pin], known)
        if tree.is_Symbol:
            body.append(f"    buf ({pin}, {known[tree.name]});")
        else:
            body.append(f"    assign {pin} = {to_verilog(tree, known)};")

    paths, slew = specify(library, name, outputs, input_names, known, path, data[0] if clocks else None)
    if clocks:
        if slew is None:
            raise VerilogError(f"{name}: a clocked cell needs its {clocks[0]} to output arcs")
        body += check_lines(name, clocks[0], data[0], [("default", library, path), *corners], slew)
    body += paths
    body += ["", "endmodule", "`endcelldefine"]
    header = [
        f"// {name} model, generated by fickle_ring/verilog.py from {source_name(path)}",
        "`timescale 1ns/1ps",
        "",
    ]
    return "\n".join(header + udp + body) + "\n"


def write(path, out, names=None, corners=None):
    """Write NAME.v into 'out' for every cell of the Liberty file, or the named ones.

    'corners' maps a corner label to the Liberty file of that corner, for the setup and hold
    windows of clocked cells.
    """
    library = read_liberty(path)
    others = [(label, read_liberty(other), Path(other)) for label, other in (corners or {}).items()]
    for label, _, _ in others:
        if not NAME.match(label):
            raise VerilogError(f"corner label '{label}' is not a plain name")
    groups = library.get_groups("cell")
    cells = {text(cell.args[0]) if cell.args else "": cell for cell in groups}
    if not cells:
        raise VerilogError(f"{path}: no cells")
    if len(cells) != len(groups):
        raise VerilogError(f"{path}: two cell groups share a name")
    missing = [name for name in names or [] if name not in cells]
    if missing:
        raise VerilogError(f"{path}: no cell {', '.join(missing)}")
    texts = {}
    for name in names or cells:
        texts[name] = model(library, cells[name], path, others)
        print(f"verilog: {name} from {source_name(path)}", flush=True)

    # write nothing until every cell has a model
    Path(out).mkdir(parents=True, exist_ok=True)
    written = []
    for name, content in texts.items():
        target = Path(out) / f"{name}.v"
        target.write_text(content)
        written.append(target)
    print(f"verilog: {len(written)} models in {out}", flush=True)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--lib", default=str(ROOT / "lib" / "fickle_ring_tt.lib"))
    parser.add_argument("--corner-lib", action="append", default=[], metavar="LABEL=PATH",
                        help="the Liberty of another corner, selected in a model by FR_CORNER_LABEL")
    parser.add_argument("--out", default=str(ROOT / "build" / "verilog"))
    args = parser.parse_args(argv)
    corners = {}
    for entry in args.corner_lib:
        label, _, other = entry.partition("=")
        if not label or not other:
            parser.error(f"--corner-lib takes LABEL=PATH, not {entry!r}")
        corners[label] = other
    try:
        write(args.lib, args.out, args.cells, corners)
    except VerilogError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
