"""C-element of kit gates, figures from the kit's Liberty."""

import argparse
import os
import sys
from pathlib import Path

from fickle_ring import ROOT
from fickle_ring.template import TemplateError, load_template

KIT = "ihp-sg13g2"
LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
NAND2 = "sg13g2_nand2_1"
NAND3 = "sg13g2_nand3_1"

# middle point of the kit's 7x7 tables, in ns and pF
SLEW = 0.3294
LOAD = 0.0648

# gate name: cell and the net on each pin, output Y last
GATES = {
    "nand_ab": (NAND2, {"A": "A", "B": "B", "Y": "ab"}),
    "nand_aq": (NAND2, {"A": "A", "B": "Q", "Y": "aq"}),
    "nand_bq": (NAND2, {"A": "B", "B": "Q", "Y": "bq"}),
    "nand_q": (NAND3, {"A": "ab", "B": "aq", "C": "bq", "Y": "Q"}),
}
INPUT_GATES = ("nand_ab", "nand_aq", "nand_bq")
ARCS = (("A", True), ("A", False), ("B", True), ("B", False))
DEFAULT_OUT = ROOT / "build" / "reports" / "kit_celement_tt.txt"


class KitrefError(RuntimeError):
    pass


def edge(rising):
    return "rise" if rising else "fall"


def read_liberty(path):
    from liberty.parser import parse_liberty
    from liberty.tokenized import ParserError

    path = Path(path)
    if not path.is_file():
        raise KitrefError(f"{path} not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise KitrefError(f"{path}: not a text file") from None
    try:
        library = parse_liberty(text)
    except ParserError as error:
        raise KitrefError(f"{path}: cannot parse the Liberty ({error})") from None
    if library.group_name != "library":
        raise KitrefError(f"{path}: top group is '{library.group_name}', not a library")
    return library


def group(parent, kind, name, where):
    found = parent.get_groups(kind, name)
    if not found:
        raise KitrefError(f"{where}: no {kind} {name}")
    if len(found) > 1:
        raise KitrefError(f"{where}: {len(found)} {kind} groups named {name}")
    return found[0]


def number(parent, key, where):
    value = parent.get(key)
    if value is None:
        raise KitrefError(f"{where}: no {key}")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise KitrefError(f"{where}: {key} '{value}' is not a number") from None


def unquote(value):
    return str(value).strip().strip('"')


def logic(text, values, where):
    """Value of Liberty boolean 'text' with its pins set from 'values'."""
    import sympy
    from liberty.boolean_functions import parse_boolean_function

    try:
        expression = parse_boolean_function(unquote(text))
    except Exception as error:
        raise KitrefError(f"{where}: cannot read '{unquote(text)}' ({error})") from None
    names = {symbol.name for symbol in expression.free_symbols}
    unknown = sorted(names - set(values))
    if unknown:
        raise KitrefError(f"{where}: '{unquote(text)}' uses {', '.join(unknown)}")
    result = expression.subs({sympy.Symbol(name): values[name] for name in names})
    if result not in (sympy.true, sympy.false):
        raise KitrefError(f"{where}: '{unquote(text)}' does not reduce to a value")
    return bool(result)


def segment(index, value, where):
    """Return (i, t) with 'value' at fraction t between index[i] and index[i + 1]."""
    tolerance = 1e-9 * max(abs(index[0]), abs(index[-1]), 1.0)
    if value < index[0] - tolerance or value > index[-1] + tolerance:
        raise KitrefError(f"{where}: {value:g} lies outside the table ({index[0]:g} to "
                          f"{index[-1]:g}), and tables are not extrapolated")
    for i in range(len(index) - 1):
        if value <= index[i + 1] + tolerance or i == len(index) - 2:
            return i, (value - index[i]) / (index[i + 1] - index[i])
    raise KitrefError(f"{where}: table index has a single entry")


def interpolate(index_1, index_2, values, x, y, where="table"):
    """Bilinear interpolation of values[i][j] over index_1 (x) and index_2 (y)."""
    i, s = segment(index_1, x, where)
    j, t = segment(index_2, y, where)
    return ((1 - s) * (1 - t) * values[i][j] + s * (1 - t) * values[i + 1][j]
            + (1 - s) * t * values[i][j + 1] + s * t * values[i + 1][j + 1])


class Kit:
    def __init__(self, library, path):
        self.library = library
        self.path = path
        self.cells = {}

    def cell(self, name):
        if name not in self.cells:
            self.cells[name] = group(self.library, "cell", name, self.path)
        return self.cells[name]

    def pin(self, cell, name):
        return group(self.cell(cell), "pin", name, f"{self.path}: {cell}")

    def capacitance(self, cell, pin, rising=None):
        where = f"{self.path}: {cell} pin {pin}"
        found = self.pin(cell, pin)
        key = "capacitance" if rising is None else f"{edge(rising)}_capacitance"
        if key != "capacitance" and found.get(key) is None:
            key = "capacitance"
        return number(found, key, where)

    def table(self, cell, kind, related, name, slew, load, output="Y"):
        """Interpolated value of table 'name' of the 'kind' group of an output related to pin 'related'."""
        where = f"{self.path}: {cell} {kind} {related} -> {output} {name}"
        output = self.pin(cell, output)
        owners = [g for g in output.get_groups(kind)
                  if unquote(g.get("related_pin", "")) == related]
        if len(owners) != 1:
            raise KitrefError(f"{where}: {'no' if not owners else len(owners)} {kind} groups")
        found = owners[0].get_groups(name)
        if len(found) != 1:
            raise KitrefError(f"{where}: {'no' if not found else len(found)} tables")
        table = found[0]
        template = self.template(table, where)
        try:
            index_1 = self.index(table, template, "index_1")
            index_2 = self.index(table, template, "index_2")
            values = table.get_array("values")
        except (ValueError, TypeError, AttributeError) as error:
            raise KitrefError(f"{where}: cannot read the table ({error})") from None
        if values.shape != (len(index_1), len(index_2)):
            raise KitrefError(f"{where}: values are {values.shape[0]}x{values.shape[-1]}, "
                              f"the index {len(index_1)}x{len(index_2)}")
        return interpolate(index_1, index_2, values.tolist(), slew, load, where)

    def template(self, table, where):
        name = table.args[0] if table.args else None
        for kind in ("lu_table_template", "power_lut_template"):
            found = self.library.get_groups(kind, name)
            if found:
                break
        else:
            raise KitrefError(f"{where}: no table template {name}")
        variables = (unquote(found[0].get("variable_1", "")),
                     unquote(found[0].get("variable_2", "")))
        if variables[0] not in ("input_net_transition", "input_transition_time") or \
                variables[1] != "total_output_net_capacitance":
            raise KitrefError(f"{where}: template {name} has variables {variables[0]}, "
                              f"{variables[1]}; only input transition by output load is read")
        return found[0]

    @staticmethod
    def index(table, template, key):
        source = table if table.get(key) is not None else template
        return [float(value) for value in source.get_array(key).flatten()]

    def function(self, cell, values):
        output = self.pin(cell, "Y")
        text = output.get("function")
        if text is None:
            raise KitrefError(f"{self.path}: {cell} pin Y has no function")
        return logic(text, values, f"{self.path}: {cell} function")

    def leakage(self, cell, values):
        where = f"{self.path}: {cell}"
        matches = [g for g in self.cell(cell).get_groups("leakage_power")
                   if g.get("when") is not None and logic(g["when"], values, where)]
        state = " ".join(f"{pin}={int(value)}" for pin, value in sorted(values.items()))
        if len(matches) != 1:
            raise KitrefError(f"{where}: {'no' if not matches else len(matches)} leakage_power "
                              f"groups hold for {state}")
        return number(matches[0], "value", where)


def settle(kit, state):
    """Net values of the C-element with inputs and Q held at 'state'."""
    values = dict(state)
    for name in INPUT_GATES:
        values[GATES[name][1]["Y"]] = gate_output(kit, name, values)
    return values


def gate_output(kit, name, values):
    cell, pins = GATES[name]
    return kit.function(cell, {pin: values[net] for pin, net in pins.items() if pin != "Y"})


def net_load(kit, net, rising):
    return sum(kit.capacitance(cell, pin, rising)
               for cell, pins in GATES.values() for pin, wire in pins.items()
               if wire == net and pin != "Y")


def arc(kit, source, rising, slew=SLEW, load=LOAD):
    """Figures of Q along the path from input 'source' rising or falling."""
    other = "B" if source == "A" else "A"
    before = settle(kit, {source: not rising, other: rising, "Q": not rising})
    after = settle(kit, {source: rising, other: rising, "Q": not rising})
    if gate_output(kit, "nand_q", before) != (not rising):
        raise KitrefError(f"{source} {edge(rising)}: Q={int(not rising)} is not held "
                          "before the edge")

    # find the one NAND2 that the edge switches
    switched = [name for name in INPUT_GATES
                if before[GATES[name][1]["Y"]] != after[GATES[name][1]["Y"]]]
    if len(switched) != 1:
        raise KitrefError(f"{source} {edge(rising)}: {len(switched)} first-stage gates switch")
    first = switched[0]
    first_cell, first_pins = GATES[first]
    first_pin = next(pin for pin, net in first_pins.items() if net == source and pin != "Y")
    middle = first_pins["Y"]
    middle_rising = after[middle]

    # follow its output to the NAND3 pin
    last_cell, last_pins = GATES["nand_q"]
    last_pin = next(pin for pin, net in last_pins.items() if net == middle)
    if gate_output(kit, "nand_q", after) != rising:
        raise KitrefError(f"{source} {edge(rising)}: Q does not follow")

    # look up both stages, the first one's slew driving the second
    middle_load = net_load(kit, middle, middle_rising)
    q_load = load + net_load(kit, "Q", rising)
    first_delay = kit.table(first_cell, "timing", first_pin, f"cell_{edge(middle_rising)}",
                            slew, middle_load)
    middle_slew = kit.table(first_cell, "timing", first_pin, f"{edge(middle_rising)}_transition",
                            slew, middle_load)
    last_delay = kit.table(last_cell, "timing", last_pin, f"cell_{edge(rising)}",
                           middle_slew, q_load)
    q_slew = kit.table(last_cell, "timing", last_pin, f"{edge(rising)}_transition",
                       middle_slew, q_load)
    energy = (kit.table(first_cell, "internal_power", first_pin, f"{edge(middle_rising)}_power",
                        slew, middle_load)
              + kit.table(last_cell, "internal_power", last_pin, f"{edge(rising)}_power",
                          middle_slew, q_load))
    return {
        "arc": f"{source} {edge(rising)}",
        "path": f"{first}.{first_pin} {middle} {edge(middle_rising)}, "
                f"nand_q.{last_pin} Q {edge(rising)}",
        "first_delay": first_delay,
        "middle_slew": middle_slew,
        "middle_load": middle_load,
        "last_delay": last_delay,
        "q_load": q_load,
        "delay": first_delay + last_delay,
        "q_slew": q_slew,
        "energy": energy,
    }


def held_states(kit):
    states = []
    for a in (False, True):
        for b in (False, True):
            for q in (False, True):
                state = {"A": a, "B": b, "Q": q}
                if gate_output(kit, "nand_q", settle(kit, state)) == q:
                    states.append(state)
    return states


def leakage(kit, state):
    values = settle(kit, state)
    return sum(kit.leakage(cell, {pin: values[net] for pin, net in pins.items() if pin != "Y"})
               for cell, pins in GATES.values())


def area(kit, site_width, row_height):
    cells = {}
    for cell, _ in GATES.values():
        size = number(kit.cell(cell), "area", f"{kit.path}: {cell}")
        sites = size / row_height / site_width
        if abs(sites - round(sites)) > 1e-6:
            raise KitrefError(f"{kit.path}: {cell} area {size} um2 is not a whole number of "
                              f"{site_width} x {row_height} um sites")
        cells[cell] = (size, round(sites))
    total = sum(cells[cell][0] for cell, _ in GATES.values())
    sites = sum(cells[cell][1] for cell, _ in GATES.values())
    return cells, total, sites


def figures(path, site_width, row_height, say=lambda text: None):
    say(f"reading {path}")
    kit = Kit(read_liberty(path), path)
    result = {"liberty": str(path), "arcs": []}

    # time the four arcs
    for source, rising in ARCS:
        result["arcs"].append(arc(kit, source, rising))
        say(f"arc {source} {edge(rising)}: {result['arcs'][-1]['delay'] * 1000:.1f} ps")

    # add up area and input pins
    result["cells"], result["area"], result["sites"] = area(kit, site_width, row_height)
    result["input_cap"] = {net: net_load(kit, net, None) for net in ("A", "B")}

    # sum leakage in each held state
    states = held_states(kit)
    if len(states) != 6:
        raise KitrefError(f"{path}: {len(states)} held states of the C-element, expected 6")
    result["leakage"] = [(state, leakage(kit, state)) for state in states]
    say(f"leakage of {len(states)} held states")
    return result


def report(result):
    rise_load = next(item["q_load"] for item in result["arcs"] if item["arc"].endswith("rise"))
    fall_load = next(item["q_load"] for item in result["arcs"] if item["arc"].endswith("fall"))
    lines = [
        "C-element of sg13g2_stdcell gates, Q = NAND3(NAND2(A, B), NAND2(A, Q), NAND2(B, Q))",
        f"Liberty {Path(result['liberty']).name}",
        f"Gates: nand_ab, nand_aq, nand_bq on {NAND2}, nand_q on {NAND3} (pins A, B, C "
        "in that order)",
        f"Input slew {SLEW * 1000:.1f} ps, load {LOAD * 1000:.1f} fF, so Q drives "
        f"{rise_load * 1000:.2f} fF rising and {fall_load * 1000:.2f} fF falling",
        "",
        f"{'Arc':<8} {'Path':<40} {'Stage 1':>8} {'Stage 2':>8} {'Delay':>8} {'Q slew':>8} "
        f"{'Energy':>7}",
        f"{'':<8} {'':<40} {'(ps)':>8} {'(ps)':>8} {'(ps)':>8} {'(ps)':>8} {'(fJ)':>7}",
    ]
    for item in result["arcs"]:
        lines.append(f"{item['arc']:<8} {item['path']:<40} {item['first_delay'] * 1000:8.1f} "
                     f"{item['last_delay'] * 1000:8.1f} {item['delay'] * 1000:8.1f} "
                     f"{item['q_slew'] * 1000:8.1f} {item['energy'] * 1000:7.2f}")
    lines += [
        "",
        "Energy is the internal energy of the two gates on the path. It leaves out the load, "
        "the input pins",
        "and the feedback NAND2s that switch after Q rises.",
        "",
    ]
    for cell, (size, sites) in sorted(result["cells"].items()):
        count = sum(1 for name, _ in GATES.values() if name == cell)
        lines.append(f"{cell}: {count} x {size:.4f} um2 ({sites} sites each)")
    lines.append(f"Area: {result['area']:.4f} um2, {result['sites']} sites")
    lines.append(f"Input capacitance: A {result['input_cap']['A'] * 1000:.3f} fF, "
                 f"B {result['input_cap']['B'] * 1000:.3f} fF")
    lines += ["", f"{'A B Q':<6} {'Leakage (pW)':>13}"]
    for state, value in result["leakage"]:
        bits = " ".join(str(int(state[pin])) for pin in ("A", "B", "Q"))
        lines.append(f"{bits:<6} {value:13.2f}")
    mean = sum(value for _, value in result["leakage"]) / len(result["leakage"])
    lines.append(f"{'mean':<6} {mean:13.2f}")
    return "\n".join(lines) + "\n"


def default_liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitrefError("PDK_ROOT is not set; give the Liberty with --lib")
    return Path(root) / KIT / LIBERTY


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib", help="tt Liberty of sg13g2_stdcell (default: from PDK_ROOT)")
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    args = parser.parse_args(argv)
    try:
        template = load_template()
        path = Path(args.lib) if args.lib else default_liberty()
        result = figures(path, template["site"]["width"], template["cell"]["height"],
                         say=lambda text: print(f"kitref: {text}", flush=True))
    except (KitrefError, TemplateError) as error:
        print(f"kitref: {error}", file=sys.stderr)
        return 1
    text = report(result)
    print(text, end="")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"kitref: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
