"""FIFO delay budget and cycle time from Liberty."""

import argparse
import functools
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from fickle_ring import ROOT, netcompare
from fickle_ring.kitref import KitrefError, interpolate, read_liberty, unquote
from fickle_ring.ringestimate import EstimateError, wire_capacitance

KIT_FOLDER = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
CORNERS = ("tt", "ss")
STAGE = "fr_strsr_1"
REGISTER = "fr_detff_1"
DELAY = re.compile(r"sg13g2_(dlygate4sd[123]_1|buf_\d+)")
RESET = "fifo_reset_b"
EDGES = ("rise", "fall")

# the fifo bench's own surroundings
PORT_LOAD = 0.005  # pF on every output port
PORT_SLEW = 0.02  # ns on every input port

PASSES = 5
TOLERANCE = 0.3
RESET_MARGIN = 2.0
DEFAULT_SPEF = ROOT / "build/block/results/ihp-sg13g2/fr_trng/base/6_final.spef"
DEFAULT_POST_LOG = ROOT / "build/signoff/fickle_ring/spec/fifo/tt/post.log"


class BudgetError(RuntimeError):
    pass


def other(edge):
    return "fall" if edge == "rise" else "rise"


@dataclass
class Stage:
    instance: str
    forward: str  # F net
    reverse: str  # R net
    output: str  # Q net
    request: list = field(default_factory=list)  # delay cells as (instance, master, output net)
    ack: list = field(default_factory=list)
    registers: list = field(default_factory=list)  # (instance, D net, Q net)


# FIFO structure
def chains(netlist, net):
    """Delay chains that start on a net: lists of (instance, master, output net)."""
    found = []
    for (instance, pin), on in sorted(netlist.pins.items()):
        if on != net or pin != "A" or not DELAY.fullmatch(netlist.instances[instance]):
            continue
        chain, instance_now = [], instance
        while True:
            output = netlist.pins.get((instance_now, "X"))
            if output is None:
                raise BudgetError(f"delay cell {instance_now} has no output")
            chain.append((instance_now, netlist.instances[instance_now], output))
            after = [name for (name, pin_name), on_net in netlist.pins.items()
                     if on_net == output and pin_name == "A" and DELAY.fullmatch(netlist.instances[name])]
            if len(after) != 1:
                break
            instance_now = after[0]
            if len(chain) > 16:
                raise BudgetError(f"the delay chain from {net} does not end")
        found.append(chain)
    return found


def fifo_stages(netlist):
    """The FIFO stages from the producer to the consumer, with their delay chains and registers."""
    stages = {}
    for instance, master in netlist.instances.items():
        if master == STAGE and netlist.pins.get((instance, "RESET_B")) == RESET:
            pins = [netlist.pins.get((instance, pin)) for pin in ("F", "R", "Q")]
            if None in pins:
                raise BudgetError(f"{instance} ({STAGE}) has an open F, R or Q")
            stages[instance] = Stage(instance, *pins)
    if not stages:
        raise BudgetError(f"{netlist.path}: no {STAGE} with RESET_B on {RESET}")

    # sort each stage's chains into request and acknowledge
    by_forward = {stage.forward: stage for stage in stages.values()}
    by_reverse = {stage.reverse: stage for stage in stages.values()}
    following, preceding = {}, {}
    for stage in stages.values():
        found = chains(netlist, stage.output)
        if len(found) != 2:
            raise BudgetError(f"{stage.instance}: Q starts {len(found)} delay chains, not a request and an acknowledge")
        loose = []
        for chain in found:
            end = chain[-1][2]
            if end in by_forward and by_forward[end] is not stage:
                stage.request = chain
                following[stage.instance] = by_forward[end]
            elif end in by_reverse and by_reverse[end] is not stage:
                stage.ack = chain
                preceding[stage.instance] = by_reverse[end]
            elif netlist.ports.get(end) == "output":
                loose.append(chain)
            else:
                raise BudgetError(f"{stage.instance}: the delay chain through {chain[0][0]} ends on {end}, "
                                  "which is no stage input and no output port")
        for chain in loose:
            if stage.request and not stage.ack:
                stage.ack = chain
            elif stage.ack and not stage.request:
                stage.request = chain
            else:
                raise BudgetError(f"{stage.instance}: cannot tell its request chain from its acknowledge chain")

    # order from the stage that no request reaches
    firsts = [stage for stage in stages.values() if stage.instance not in {s.instance for s in following.values()}]
    if len(firsts) != 1:
        raise BudgetError(f"{len(firsts)} stages take no request from another stage; the FIFO is not one pipeline")
    order = [firsts[0]]
    while order[-1].instance in following:
        order.append(following[order[-1].instance])
        if len(order) > len(stages):
            raise BudgetError("the FIFO's requests form a loop")
    if len(order) != len(stages):
        raise BudgetError(f"{len(stages) - len(order)} stages lie outside the pipeline from {order[0].instance}")
    for before, after in zip(order, order[1:]):
        if preceding.get(after.instance) is not before:
            raise BudgetError(f"{before.instance}: R is not on the acknowledge of {after.instance}")
    if order[0].instance in preceding or order[-1].instance in following:
        raise BudgetError("the first or last stage is joined to another stage at its open end")

    # registers clocked by each stage
    for stage in order:
        for (instance, pin), net in sorted(netlist.pins.items()):
            if pin == "CLK" and net == stage.output and netlist.instances[instance] == REGISTER:
                data, out = netlist.pins.get((instance, "D")), netlist.pins.get((instance, "Q"))
                if data is None or out is None:
                    raise BudgetError(f"{instance} ({REGISTER}) has an open D or Q")
                stage.registers.append((instance, data, out))
        if not stage.registers:
            raise BudgetError(f"{stage.instance} clocks no {REGISTER}")
    widths = {len(stage.registers) for stage in order}
    if len(widths) != 1:
        raise BudgetError(f"the stages clock {' and '.join(map(str, sorted(widths)))} registers, not one width")
    for before, after in zip(order, order[1:]):
        outputs = {out for _, _, out in before.registers}
        strays = [instance for instance, data, _ in after.registers if data not in outputs]
        if strays:
            raise BudgetError(f"{', '.join(strays)} of {after.instance} take D from outside {before.instance}")
    return order


# Liberty tables
class Library:
    """Table look-up in one Liberty file."""

    def __init__(self, path):
        self.path = Path(path)
        self.library = read_liberty(self.path)
        self.cells = {}

    def has(self, cell):
        return bool(self.library.get_groups("cell", cell))

    def pin(self, cell, name):
        if cell not in self.cells:
            found = self.library.get_groups("cell", cell)
            if len(found) != 1:
                raise BudgetError(f"{self.path}: {'no' if not found else len(found)} cell {cell}")
            self.cells[cell] = found[0]
        found = self.cells[cell].get_groups("pin", name)
        if len(found) != 1:
            raise BudgetError(f"{self.path}: {cell} has {'no' if not found else len(found)} pin {name}")
        return found[0]

    def capacitance(self, cell, pin):
        value = self.pin(cell, pin).get("capacitance")
        if value is None:
            raise BudgetError(f"{self.path}: {cell} pin {pin} has no capacitance")
        return float(value)

    def lookup(self, cell, pin, related, timing_type, name, x, y, variables):
        where = f"{self.path}: {cell} {related} -> {pin} {timing_type} {name}"
        groups = [group for group in self.pin(cell, pin).get_groups("timing")
                  if unquote(group.get("related_pin", "")) == related
                  and unquote(group.get("timing_type", "combinational")) == timing_type]
        if len(groups) != 1:
            raise BudgetError(f"{where}: {'no' if not groups else len(groups)} timing groups")
        tables = groups[0].get_groups(name)
        if len(tables) != 1:
            raise BudgetError(f"{where}: {'no' if not tables else len(tables)} tables")
        table = tables[0]
        templates = self.library.get_groups("lu_table_template", table.args[0] if table.args else None)
        if len(templates) != 1:
            raise BudgetError(f"{where}: no table template")
        template = templates[0]
        found = tuple(unquote(template.get(f"variable_{n}", "")) for n in (1, 2))
        if found != variables:
            raise BudgetError(f"{where}: template variables {found}, not {variables}")

        def index(key):
            source = table if table.get(key) is not None else template
            return [float(value) for value in source.get_array(key).flatten()]

        try:
            index_1, index_2 = index("index_1"), index("index_2")
            values = table.get_array("values").tolist()
        except (ValueError, TypeError, AttributeError) as error:
            raise BudgetError(f"{where}: cannot read the table ({error})") from None
        try:
            return interpolate(index_1, index_2, values, x, y, where)
        except (KitrefError, IndexError) as error:
            raise BudgetError(str(error)) from None

    def arc(self, cell, pin, related, edge, slew, load, timing_type="combinational"):
        """(delay, transition) in ns of an output edge."""
        variables = ("input_net_transition", "total_output_net_capacitance")
        return tuple(self.lookup(cell, pin, related, timing_type, name, slew, load, variables)
                     for name in (f"cell_{edge}", f"{edge}_transition"))

    def constraint(self, cell, pin, related, timing_type, edge, data_slew, clock_slew):
        variables = ("constrained_pin_transition", "related_pin_transition")
        return self.lookup(cell, pin, related, timing_type, f"{edge}_constraint", data_slew, clock_slew, variables)


@functools.lru_cache(maxsize=8)
def library(path):
    return Library(path)


def libraries(corner, project=None, kit=None):
    project = Path(project) if project else ROOT / "lib" / f"fickle_ring_{corner}.lib"
    if kit is None:
        if not os.environ.get("PDK_ROOT"):
            raise BudgetError("PDK_ROOT is not set")
        kit = Path(os.environ["PDK_ROOT"]) / KIT_FOLDER / KIT_LIBERTY[corner]
    try:
        return library(project), library(Path(kit))
    except KitrefError as error:
        raise BudgetError(str(error)) from None


# loads
def fifo_loads(netlist, stages, cells_of, wires, port_load=PORT_LOAD):
    """Load in pF on every net that a FIFO stage drives: input pins, routed wire and any port load."""
    nets = set()
    for stage in stages:
        nets |= {stage.output, *(out for _, _, out in stage.request + stage.ack), *(out for *_, out in stage.registers)}
    loads = {}
    for net in sorted(nets):
        if net not in wires:
            raise BudgetError(f"net {net} has no parasitics in the SPEF")
        load = wires[net] + (port_load if netlist.ports.get(net) == "output" else 0.0)
        for (instance, pin), on in netlist.pins.items():
            if on == net and pin not in ("Q", "X", "Y"):
                load += cells_of(netlist.instances[instance]).capacitance(netlist.instances[instance], pin)
        loads[net] = load
    return loads


# timing of one corner
@dataclass
class Timing:
    """Every delay of the FIFO at one corner, by stage index and edge of the stage's Q, in ns."""
    forward: dict = field(default_factory=dict)  # C-element F to Q
    reverse: dict = field(default_factory=dict)  # C-element R to Q
    clock_slew: dict = field(default_factory=dict)
    request: dict = field(default_factory=dict)
    request_slew: dict = field(default_factory=dict)
    ack: dict = field(default_factory=dict)
    ack_slew: dict = field(default_factory=dict)
    clock_to_q: dict = field(default_factory=dict)  # (slowest, fastest) over bits and data edges
    data_slew: dict = field(default_factory=dict)  # (stage, data edge): slowest Q transition
    setup: dict = field(default_factory=dict)  # worst over bits and data edges, at the stage's own CLK
    hold: dict = field(default_factory=dict)
    reset: float = 0.0  # RESET_B to Q falling, slowest stage


def chain_delay(kit, chain, edge, slew, loads):
    delay = 0.0
    for _, master, output in chain:
        step, slew = kit.arc(master, "X", "A", edge, slew, loads[output])
        delay += step
    return delay, slew


def timing(stages, project, kit, loads, port_slew=PORT_SLEW, passes=PASSES):
    result = Timing()
    count = len(stages)
    request_slew = {(index, edge): port_slew for index in range(count) for edge in EDGES}
    ack_slew = dict(request_slew)

    # settle the slews around the handshake loops
    for _ in range(passes):
        for index, stage in enumerate(stages):
            load = loads[stage.output]
            for edge in EDGES:
                forward_slew = request_slew[(index - 1, edge)] if index else port_slew
                reverse_slew = ack_slew[(index + 1, other(edge))] if index + 1 < count else port_slew
                result.forward[(index, edge)], forward_out = project.arc(STAGE, "Q", "F", edge, forward_slew, load)
                result.reverse[(index, edge)], reverse_out = project.arc(STAGE, "Q", "R", edge, reverse_slew, load)
                result.clock_slew[(index, edge)] = max(forward_out, reverse_out)
                result.request[(index, edge)], request_slew[(index, edge)] = chain_delay(
                    kit, stage.request, edge, result.clock_slew[(index, edge)], loads)
                result.ack[(index, edge)], ack_slew[(index, edge)] = chain_delay(
                    kit, stage.ack, edge, result.clock_slew[(index, edge)], loads)
    result.request_slew, result.ack_slew = request_slew, ack_slew

    # registers: CLK to Q, then setup and hold at each stage's own clock
    for index, stage in enumerate(stages):
        for edge in EDGES:
            kind = "rising_edge" if edge == "rise" else "falling_edge"
            delays = []
            for instance, _, out in stage.registers:
                for data in EDGES:
                    delay, slew = project.arc(REGISTER, "Q", "CLK", data, result.clock_slew[(index, edge)],
                                              loads[out], kind)
                    delays.append(delay)
                    key = (index, data)
                    result.data_slew[key] = max(result.data_slew.get(key, 0.0), slew)
            result.clock_to_q[(index, edge)] = (max(delays), min(delays))
    for index, stage in enumerate(stages):
        for edge in EDGES:
            setups, holds = [], []
            suffix = "rising" if edge == "rise" else "falling"
            for data in EDGES:
                data_slew = result.data_slew[(index - 1, data)] if index else port_slew
                clock_slew = result.clock_slew[(index, edge)]
                setups.append(project.constraint(REGISTER, "D", "CLK", f"setup_{suffix}", data, data_slew, clock_slew))
                holds.append(project.constraint(REGISTER, "D", "CLK", f"hold_{suffix}", data, data_slew, clock_slew))
            result.setup[(index, edge)], result.hold[(index, edge)] = max(setups), max(holds)

    # reset to output
    result.reset = max(project.arc(STAGE, "Q", "RESET_B", "fall", port_slew, loads[stage.output])[0]
                       for stage in stages)
    return result


# figures from the timing
def budget(result, count):
    """Worst case of each budget line over stages and edges, in ns, with the stage and edge that set it."""

    def worst(values, pick=max):
        key = pick(values, key=values.get)
        return values[key], key

    pairs = [(index, edge) for index in range(count) for edge in EDGES]
    inner = [(index, edge) for index, edge in pairs if index + 1 < count]
    request_need = {key: result.clock_to_q[key][0] + result.setup[(key[0] + 1, key[1])] for key in inner}
    request_margin = {key: result.request[key] - request_need[key] for key in inner}
    ack_margin = {(index, edge): result.ack[(index, edge)] - result.hold[(index, edge)] for index, edge in pairs}
    output_margin = {edge: result.request[(count - 1, edge)] - result.clock_to_q[(count - 1, edge)][0] for edge in EDGES}
    input_margin = {edge: result.forward[(0, edge)] - result.setup[(0, edge)] for edge in EDGES}
    tightest_request = min(request_margin, key=request_margin.get)
    tightest_ack = min(ack_margin, key=ack_margin.get)
    return {
        "forward": worst({key: result.forward[key] for key in pairs}),
        "reverse": worst({key: result.reverse[key] for key in pairs}),
        "clock_slew": worst({key: result.clock_slew[key] for key in pairs}),
        "data_slew": worst(result.data_slew),
        "request": (result.request[tightest_request], tightest_request),
        "request_need": (request_need[tightest_request], tightest_request),
        "request_margin": (request_margin[tightest_request], tightest_request),
        "ack": (result.ack[tightest_ack], tightest_ack),
        "hold": (result.hold[tightest_ack], tightest_ack),
        "ack_margin": (ack_margin[tightest_ack], tightest_ack),
        "output_margin": worst(output_margin, min),
        "input_margin": worst(input_margin, min),
        "reset": (result.reset, None),
        "longest_chain": worst({key: max(result.request[key], result.ack[key]) for key in pairs}),
    }


def cycle(result, count):
    """Time a word in steady state, in ns: the slowest handshake loop, each edge taken once.

    Between stages i and i + 1 a word goes through the request chain of i and the F arc of
    i + 1, and the next word through the acknowledge chain of i + 1 and the R arc of i. The
    producer and the consumer answer at once and close their own, shorter loops.
    """
    loops = {}
    for index in range(count - 1):
        loops[f"stages {index} and {index + 1}"] = sum(
            result.request[(index, edge)] + result.forward[(index + 1, edge)] + result.ack[(index + 1, edge)]
            + result.reverse[(index, other(edge))] for edge in EDGES) / 2
    loops["producer"] = sum(result.ack[(0, edge)] + result.forward[(0, other(edge))] for edge in EDGES) / 2
    loops["consumer"] = sum(result.request[(count - 1, edge)] + result.reverse[(count - 1, other(edge))]
                            for edge in EDGES) / 2
    slowest = max(loops, key=loops.get)
    return loops[slowest], slowest


def minimum_reset_width(figures, margin=RESET_MARGIN):
    """Reset width in ns: reset to output plus the longest chain, times the margin, up to 0.1 ns."""
    need = figures["reset"][0] + figures["longest_chain"][0]
    return need, math.ceil(need * margin * 10 - 1e-9) / 10


# the measured cycle
def measured_cycle(path):
    """cycle_ps from the fifo bench's post log, printed exactly once as a number."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    values = re.findall(r"^\s*cycle_ps\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.M)
    if len(values) != 1:
        raise BudgetError(f"{path}: cycle_ps is printed {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise BudgetError(f"{path}: cycle_ps is '{values[0]}', not a number") from None
    if not value > 0 or math.isinf(value):
        raise BudgetError(f"{path}: cycle_ps is {value}, not a positive time")
    return value


def compare(estimate_ps, measured_ps, tolerance=TOLERANCE):
    """Reasons why the measured cycle is off the estimate by more than the tolerance."""
    ratio = measured_ps / estimate_ps
    if abs(ratio - 1) > tolerance:
        return [f"measured {measured_ps:.1f} ps is {ratio:.3f} times the hand sum of {estimate_ps:.1f} ps, "
                f"outside 1 +- {tolerance}"]
    return []


def corner_figures(netlist, stages, spef, corner, project=None, kit=None):
    project_library, kit_library = libraries(corner, project, kit)

    def cells_of(master):
        for candidate in (project_library, kit_library):
            if candidate.has(master):
                return candidate
        raise BudgetError(f"no Liberty has cell {master}")

    loads = fifo_loads(netlist, stages, cells_of, wire_capacitance(spef))
    result = timing(stages, project_library, kit_library, loads)
    return loads, result, budget(result, len(stages))


def report(stages, loads, results, say):
    """Print the budget at every corner, in ps."""
    say("stage " + ", ".join(f"{stage.instance} ({len(stage.registers)} bits, request "
                             f"{'+'.join(master.split('_')[1] for _, master, _ in stage.request)}, acknowledge "
                             f"{'+'.join(master.split('_')[1] for _, master, _ in stage.ack)})" for stage in stages))
    clock_loads = [1000 * loads[stage.output] for stage in stages]
    data_loads = [1000 * loads[out] for stage in stages for *_, out in stage.registers]
    say(f"loads: C-element output {min(clock_loads):.1f} to {max(clock_loads):.1f} fF, "
        f"register output {min(data_loads):.1f} to {max(data_loads):.1f} fF")
    lines = [("C-element F to Q", "forward"), ("C-element R to Q", "reverse"), ("CLK slew", "clock_slew"),
             ("D slew", "data_slew"),
             ("request chain", "request"), ("CLK to Q plus setup", "request_need"),
             ("request margin", "request_margin"), ("acknowledge chain", "ack"), ("hold", "hold"),
             ("acknowledge margin", "ack_margin"), ("out_req after out_data", "output_margin"),
             ("in_data setup margin", "input_margin"), ("RESET_B to Q", "reset"),
             ("longest chain", "longest_chain")]
    for label, key in lines:
        cells = []
        for corner, (_, figures) in results.items():
            value, where = figures[key]
            place = f" (stage {where[0]}, {where[1]})" if isinstance(where, tuple) else (
                f" ({where})" if where else "")
            cells.append(f"{corner} {1000 * value:7.1f} ps{place}")
        say(f"{label:<24} " + "   ".join(cells))


def main(argv=None):
    parser = argparse.ArgumentParser(description="FIFO delay budget, and the measured cycle against a hand sum.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "block" / "fr_trng" / "fr_trng.v")
    parser.add_argument("--spef", type=Path, default=DEFAULT_SPEF)
    parser.add_argument("--liberty", action="append", default=[], metavar="CORNER=PATH",
                        help="project Liberty of a corner, in place of lib/fickle_ring_CORNER.lib")
    parser.add_argument("--post-log", type=Path, help="post.log of the fifo bench at tt")
    parser.add_argument("--measured", type=float, help="measured cycle in ps, in place of --post-log")
    arguments = parser.parse_args(argv)

    def say(text):
        print(f"fifobudget: {text}", flush=True)

    try:
        given = dict(item.split("=", 1) for item in arguments.liberty)
        say(f"reading {arguments.netlist}")
        netlist = netcompare.read(arguments.netlist)
        stages = fifo_stages(netlist)
        results = {}
        for corner in CORNERS:
            say(f"{corner}: Liberty at the routed loads of {arguments.spef}")
            loads, result, figures = corner_figures(netlist, stages, arguments.spef, corner, given.get(corner))
            results[corner] = (result, figures)
        report(stages, loads, results, say)
        for corner, (result, figures) in results.items():
            estimate, loop = cycle(result, len(stages))
            say(f"{corner}: hand-summed cycle {1000 * estimate:.1f} ps, set by the loop of {loop}")
        need, width = minimum_reset_width(results["ss"][1])
        say(f"ss: reset to output plus the longest chain {1000 * need:.1f} ps, minimum reset width "
            f"{width:.1f} ns with a margin of {RESET_MARGIN:g}")
        reasons = []
        if arguments.measured is not None or arguments.post_log is not None:
            measured = arguments.measured if arguments.measured is not None else measured_cycle(arguments.post_log)
            estimate = 1000 * cycle(results["tt"][0], len(stages))[0]
            say(f"tt: measured cycle {measured:.1f} ps against the hand sum of {estimate:.1f} ps")
            reasons = compare(estimate, measured)
    except (BudgetError, EstimateError, netcompare.NetlistError, ValueError) as error:
        sys.exit(f"fifobudget: {error}")
    for reason in reasons:
        say(f"FAIL: {reason}")
    if reasons:
        sys.exit(1)
    if arguments.measured is not None or arguments.post_log is not None:
        say("PASS")


if __name__ == "__main__":
    main()
