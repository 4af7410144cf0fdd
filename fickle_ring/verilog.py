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
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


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
            elif any(value not in ("L", "H", "-") for value in present):
                problem = "input values must be L, H or -"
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
    """Return the UDP lines of a statetable, its instance line and its node."""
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

    lines = [
        f"primitive {name}_state ({node}, {', '.join(inputs)});",
        f"    output {node};",
        f"    reg {node};",
        f"    input {', '.join(inputs)};",
        "",
        f"    // {' '.join(inputs)} : {node} : {node}+",
        "    table",
    ]
    lines += ["        " + row for row in udp_rows(next_states(name, inputs, rows), len(inputs))]
    lines += ["    endtable", "endprimitive", ""]
    return lines, f"    {name}_state ({node}, {', '.join(inputs)});", node


def specify(library, name, outputs, input_names, known, path):
    """Return the specify block with one path per timing arc, or nothing without arcs."""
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
                if kind != "combinational":
                    raise VerilogError(f"{name}: {arc} has timing_type {kind}; only "
                                       "combinational arcs become specify paths")
                sense = text(timing.get("timing_sense", ""))
                if sense not in PATH_OPERATORS:
                    raise VerilogError(f"{name}: {arc} has timing_sense '{sense}'")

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
                paths.append(f"        {condition}({source} {PATH_OPERATORS[sense]} {pin}) = "
                             f"({delays[0]}, {delays[1]});")
    if not paths:
        return []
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
    ]


def model(library, cell, path):
    """Return the text of the Verilog model of one Liberty cell group."""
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
    udp, instance, node = primitive(name, statetables[0], pins, known) if statetables \
        else ([], None, None)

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
        body += [f"    wire {node};", "", instance]
    for pin, _, _ in outputs:
        if functions[pin] is None:
            raise VerilogError(f"{name}: output {pin} has no function")
        tree = expression(name, f"function of {pin}", functions[pin], known)
        if tree.is_Symbol:
            body.append(f"    buf ({pin}, {known[tree.name]});")
        else:
            body.append(f"    assign {pin} = {to_verilog(tree, known)};")

    body += specify(library, name, outputs, input_names, known, path)
    body += ["", "endmodule", "`endcelldefine"]
    header = [
        f"// {name} model, generated by fickle_ring/verilog.py from {source_name(path)}",
        "`timescale 1ns/1ps",
        "",
    ]
    return "\n".join(header + udp + body) + "\n"


def write(path, out, names=None):
    """Write NAME.v into 'out' for every cell of the Liberty file, or the named ones."""
    library = read_liberty(path)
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
        texts[name] = model(library, cells[name], path)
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
    parser.add_argument("--out", default=str(ROOT / "build" / "verilog"))
    args = parser.parse_args(argv)
    try:
        write(args.lib, args.out, args.cells)
    except VerilogError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
