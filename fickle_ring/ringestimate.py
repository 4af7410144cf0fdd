"""Ring frequency by hand from Liberty and the routed wire load."""

import argparse
import functools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from fickle_ring import ROOT, netcompare
from fickle_ring.kitref import Kit, KitrefError, read_liberty

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
STAGES = ("fr_strs_1", "fr_strsr_1", "fr_strss_1")
PASSES = 20
START_SLEW = 0.1
TOLERANCE = 0.25


class EstimateError(RuntimeError):
    pass


@dataclass
class Stage:
    instance: str
    cell: str
    forward: str  # F net
    reverse: str  # R net
    output: str  # Q net


def wire_capacitance(path):
    """Total wire capacitance of each net of a SPEF file, in pF."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path}: no such SPEF file")
    names, totals, unit = {}, {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*C_UNIT":
            scales = {"PF": 1.0, "FF": 1e-3}
            if len(fields) != 3 or fields[2].upper() not in scales:
                raise EstimateError(f"{path}:{number}: unreadable capacitance unit")
            unit = float(fields[1]) * scales[fields[2].upper()]
        elif re.fullmatch(r"\*[0-9]+", fields[0]) and len(fields) == 2 and not totals:
            names[fields[0]] = fields[1].replace("\\", "")
        elif fields[0] == "*D_NET":
            if len(fields) != 3:
                raise EstimateError(f"{path}:{number}: unreadable *D_NET line")
            if unit is None:
                raise EstimateError(f"{path}:{number}: *D_NET before *C_UNIT")
            try:
                totals[names.get(fields[1], fields[1])] = float(fields[2]) * unit
            except ValueError:
                raise EstimateError(f"{path}:{number}: capacitance '{fields[2]}' is not a number") from None
    if not totals:
        raise EstimateError(f"{path}: no *D_NET in the file")
    return totals


def ring_stages(netlist):
    """Ring stages in ring order, from stage to the stage that its Q drives on F.

    A stage that takes neither F nor R from another stage's Q is no ring stage, as in the FIFO.
    """
    stages = {}
    for instance, cell in netlist.instances.items():
        if cell in STAGES:
            pins = [netlist.pins.get((instance, pin)) for pin in ("F", "R", "Q")]
            if None in pins:
                raise EstimateError(f"{instance} ({cell}) has an open F, R or Q")
            stages[instance] = Stage(instance, cell, *pins)
    outputs = {stage.output for stage in stages.values()}
    stages = {name: stage for name, stage in stages.items() if stage.forward in outputs or stage.reverse in outputs}
    if not stages:
        raise EstimateError(f"{netlist.path}: no ring stage ({', '.join(STAGES)})")

    # follow Q to the next stage's F until the ring closes
    by_forward = {stage.forward: stage for stage in stages.values()}
    first = sorted(stages.values(), key=lambda stage: stage.instance)[0]
    order, stage = [], first
    while True:
        order.append(stage)
        stage = by_forward.get(stage.output)
        if stage is None:
            raise EstimateError(f"{order[-1].instance}: Q drives no ring stage's F, so the ring is open")
        if stage is first:
            break
        if stage in order or len(order) > len(stages):
            raise EstimateError(f"ring stages do not form one loop at {stage.instance}")
    if len(order) != len(stages):
        raise EstimateError(f"{len(stages) - len(order)} ring stages lie outside the loop through {first.instance}")
    for index, stage in enumerate(order):
        after = order[(index + 1) % len(order)]
        if stage.reverse != after.output:
            raise EstimateError(f"{stage.instance}: R is on {stage.reverse}, not on the next stage's Q ({after.output})")
    return order


def net_loads(netlist, libraries, wires):
    """Load of every ring net in pF: input pins on it plus its routed wire."""
    loads = {}
    for (instance, pin), net in netlist.pins.items():
        cell = netlist.instances[instance]
        library = next((library for library in libraries if library.library.get_groups("cell", cell)), None)
        if library is None:
            raise EstimateError(f"no Liberty has cell {cell} ({instance})")
        direction = str(library.pin(cell, pin).get("direction", "")).strip('"')
        if direction == "input":
            loads[net] = loads.get(net, 0.0) + library.capacitance(cell, pin)
    for net in list(loads):
        if net not in wires:
            raise EstimateError(f"net {net} has no parasitics in the SPEF")
        loads[net] += wires[net]
    return loads


def estimate(order, library, loads, say=lambda text: None):
    """Ring period in ns: four firings, each the slower of the F and the R arc to Q."""
    count = len(order)
    slews = {stage.instance: {"rise": START_SLEW, "fall": START_SLEW} for stage in order}
    firings = {}
    for _ in range(PASSES):
        for index, stage in enumerate(order):
            before, after = order[index - 1], order[(index + 1) % count]
            load = loads[stage.output]
            for edge, other in (("rise", "fall"), ("fall", "rise")):
                # F moves with Q and R against it
                arcs = []
                for related, slew in (("F", slews[before.instance][edge]), ("R", slews[after.instance][other])):
                    delay = library.table(stage.cell, "timing", related, f"cell_{edge}", slew, load, output="Q")
                    transition = library.table(stage.cell, "timing", related, f"{edge}_transition", slew, load,
                                               output="Q")
                    arcs.append((delay, transition, related))
                delay, transition, related = max(arcs)
                firings[(stage.instance, edge)] = (delay, related)
                slews[stage.instance][edge] = transition
    mean = sum(delay for delay, _ in firings.values()) / len(firings)
    limited = sum(related == "R" for _, related in firings.values())
    say(f"{count} stages, mean firing {1000 * mean:.1f} ps, R arc limits {limited} of {len(firings)} firings")
    return 4 * mean


def compare(estimate_mhz, measured_mhz, tolerance=TOLERANCE):
    """Reasons why the measured frequency is off the estimate by more than the tolerance."""
    if not measured_mhz > 0:
        return [f"measured frequency {measured_mhz} MHz is not positive"]
    ratio = measured_mhz / estimate_mhz
    if abs(ratio - 1) > tolerance:
        return [f"measured {measured_mhz:.1f} MHz is {ratio:.3f} times the estimate of {estimate_mhz:.1f} MHz, "
                f"outside 1 +- {tolerance}"]
    return []


def measured_figure(path, row, corner):
    """The value of a specification row at one corner, from signoff's values.csv."""
    import csv

    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    found = [line for line in rows if line.get("row") == row and line.get("where") == corner]
    if len(found) != 1:
        raise EstimateError(f"{path}: {len(found)} values of {row} at {corner}")
    try:
        return float(found[0]["value"])
    except (KeyError, TypeError, ValueError):
        raise EstimateError(f"{path}: value of {row} at {corner} is not a number") from None


@functools.lru_cache(maxsize=4)
def library(path):
    return Kit(read_liberty(path), path)


def ring_frequency(netlist_path, liberty, kit_liberty, spef, say=lambda text: None):
    """Estimated frequency in MHz of the ring of a block netlist."""
    say(f"reading {netlist_path}")
    netlist = netcompare.read(netlist_path)
    order = ring_stages(netlist)
    say(f"reading {liberty} and {kit_liberty}")
    project, kit = library(Path(liberty)), library(Path(kit_liberty))
    loads = net_loads(netlist, (project, kit), wire_capacitance(spef))
    ring_loads = [1000 * loads[stage.output] for stage in order]
    say(f"ring net loads {min(ring_loads):.2f} to {max(ring_loads):.2f} fF")
    period = estimate(order, project, loads, say)
    say(f"period {1000 * period:.1f} ps")
    return 1000 / period


def main(argv=None):
    import os

    parser = argparse.ArgumentParser(description="Compare a ring's measured frequency with a Liberty estimate.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "block" / "fr_trng" / "fr_trng.v")
    parser.add_argument("--liberty", type=Path, default=ROOT / "lib" / "fickle_ring_tt.lib")
    parser.add_argument("--kit-liberty", type=Path)
    parser.add_argument("--spef", type=Path,
                        default=ROOT / "build/block/results/ihp-sg13g2/fr_trng/base/6_final.spef")
    parser.add_argument("--values", type=Path, help="values.csv of a signoff run")
    parser.add_argument("--measured", type=float, help="measured frequency in MHz, in place of --values")
    parser.add_argument("--row", default="ring_frequency", help="specification row of the measured figure")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)

    kit_liberty = arguments.kit_liberty
    if kit_liberty is None:
        if not os.environ.get("PDK_ROOT"):
            sys.exit("ringestimate: PDK_ROOT is not set")
        kit_liberty = Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY

    def say(text):
        print(f"ringestimate: {text}", flush=True)

    try:
        estimate_mhz = ring_frequency(arguments.netlist, arguments.liberty, kit_liberty, arguments.spef, say)
        if arguments.measured is not None:
            measured = arguments.measured
        elif arguments.values is not None:
            measured = measured_figure(arguments.values, arguments.row, arguments.corner)
        else:
            sys.exit("ringestimate: give --values or --measured")
    except (EstimateError, KitrefError, netcompare.NetlistError) as error:
        sys.exit(f"ringestimate: {error}")

    print(f"ringestimate: estimate {estimate_mhz:.1f} MHz, measured {arguments.row} at "
          f"{arguments.corner} {measured:.1f} MHz")
    reasons = compare(estimate_mhz, measured)
    for reason in reasons:
        print(f"ringestimate: FAIL: {reason}")
    if reasons:
        sys.exit(1)
    print("ringestimate: PASS")


if __name__ == "__main__":
    main()
