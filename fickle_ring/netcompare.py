"""Netlist comparison of a flow stage with its source."""

import argparse
import json
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

FILL = r"sg13g2_fill_[0-9]+"
SUPPLIES = ("VDD", "VSS")
SHOWN = 12
CONSTANTS = {"0": "1'b0", "1": "1'b1"}


class NetlistError(RuntimeError):
    pass


@dataclass
class Netlist:
    path: Path
    module: str
    ports: dict = field(default_factory=dict)  # port bit: direction
    instances: dict = field(default_factory=dict)  # instance: master
    pins: dict = field(default_factory=dict)  # (instance, pin): net

    def nets(self):
        return set(self.pins.values()) | set(self.ports)


def bit_names(name, entry):
    """Names of a Yosys JSON wire's bits, as a Verilog netlist writes them."""
    bits = entry["bits"]
    if len(bits) == 1 and "offset" not in entry:
        return [name]
    offset = entry.get("offset", 0)
    indices = range(offset, offset + len(bits))
    if entry.get("upto"):
        indices = reversed(indices)
    return [f"{name}[{index}]" for index in indices]


def run_yosys(path, json_path):
    command = ["yosys", "-q", "-f", "verilog", "-o", str(json_path), str(path)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise NetlistError("yosys is not on PATH") from None
    if result.returncode != 0:
        lines = [line for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line]
        raise NetlistError(lines[0] if lines else f"{path}: yosys failed with code {result.returncode}")


def read(path):
    """Read a flat structural netlist through Yosys, without elaborating its cells."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    with tempfile.TemporaryDirectory() as folder:
        json_path = Path(folder) / "netlist.json"
        run_yosys(path, json_path)
        design = json.loads(json_path.read_text())

    modules = design.get("modules", {})
    if len(modules) != 1:
        raise NetlistError(f"{path}: {len(modules)} modules; only one flat module is compared")
    name, module = next(iter(modules.items()))
    netlist = Netlist(path, name)

    # name each bit after a port first, then after a visible wire
    names = {}
    for wire, entry in module.get("ports", {}).items():
        for bit, bit_name in zip(entry["bits"], bit_names(wire, entry)):
            names.setdefault(bit, bit_name)
            netlist.ports[bit_name] = entry["direction"]
    for wire, entry in sorted(module.get("netnames", {}).items(), key=lambda item: item[1]["hide_name"]):
        for bit, bit_name in zip(entry["bits"], bit_names(wire, entry)):
            names.setdefault(bit, bit_name)

    for instance, cell in module.get("cells", {}).items():
        if cell.get("parameters"):
            raise NetlistError(f"{path}: parameters of {instance} ({cell['type']}) are not supported")
        netlist.instances[instance] = cell["type"]
        for pin, bits in cell["connections"].items():
            if pin.startswith("$"):
                raise NetlistError(f"{path}: instance {instance} connects by position; "
                                   "only named connections (.PIN(net)) are compared")
            if len(bits) > 1:
                raise NetlistError(f"{path}: pin {pin} of {instance} takes {len(bits)} bits; "
                                   "connect one bit a pin")
            if bits:
                bit = bits[0]
                netlist.pins[(instance, pin)] = CONSTANTS.get(bit) or names.get(bit, f"bit{bit}")
    return netlist


def some(items, limit=SHOWN):
    items = sorted(items)
    shown = ", ".join(items[:limit])
    return shown + (f" and {len(items) - limit} more" if len(items) > limit else "")


def groups(netlist, instances, supplies):
    """Each signal net as the set of pins and ports on it, for the given instances."""
    members = {}
    for (instance, pin), net in netlist.pins.items():
        if instance in instances and pin not in supplies:
            members.setdefault(net, set()).add(f"{instance}/{pin}")
    for port in netlist.ports:
        if port not in supplies:
            members.setdefault(port, set()).add(f"port {port}")
    return {net: frozenset(terminals) for net, terminals in members.items()}


def check_supplies(netlist, supplies, fills=()):
    """Reasons why an instance is off its supply nets, and the fill cells whose supplies are open."""
    reasons, open_fills = [], set()
    for instance in sorted(netlist.instances):
        for pin in supplies:
            net = netlist.pins.get((instance, pin))
            if net is None and instance in fills:
                open_fills.add(instance)
            elif net is None:
                reasons.append(f"{instance}/{pin} is not connected in {netlist.path.name}")
            elif net != pin:
                reasons.append(f"{instance}/{pin} is on net {net} in {netlist.path.name}, not on {pin}")
    return reasons, open_fills


def compare(source, stage, fill=FILL, supplies=SUPPLIES, say=print):
    """Return the reasons why the stage netlist differs from the source; say() reports progress."""
    reasons = []
    fill_master = re.compile(fill)
    supplies = tuple(supplies)

    # instances and masters
    common = set(source.instances) & set(stage.instances)
    for instance in sorted(set(source.instances) - common):
        reasons.append(f"instance {instance} ({source.instances[instance]}) is missing")
    fills = {instance for instance in set(stage.instances) - common if fill_master.fullmatch(stage.instances[instance])}
    for instance in sorted(set(stage.instances) - common - fills):
        reasons.append(f"instance {instance} ({stage.instances[instance]}) was added")
    for instance in sorted(common):
        if source.instances[instance] != stage.instances[instance]:
            reasons.append(f"instance {instance} is {source.instances[instance]} in the source and {stage.instances[instance]} in the stage")
    masters = sorted({stage.instances[instance] for instance in fills})
    say(f"instances: {len(common)} of {len(source.instances)} found, fill cells added: {len(fills)}"
        + (f" ({', '.join(masters)})" if masters else ""))

    # fill cells carry supplies only
    for (instance, pin), net in sorted(stage.pins.items()):
        if instance in fills and pin not in supplies:
            reasons.append(f"fill cell {instance} has signal pin {pin} on net {net}")

    # supply pins
    with_supply = [netlist for netlist in (source, stage) if any(pin in supplies for _, pin in netlist.pins)]
    if source in with_supply and stage not in with_supply:
        reasons.append(f"the source connects {'/'.join(supplies)} but the stage has no supply connection")
    open_fills, supply_reasons = set(), []
    for netlist in with_supply:
        found, unjoined = check_supplies(netlist, supplies, fills if netlist is stage else ())
        supply_reasons += found
        open_fills |= unjoined
    for port in sorted(set(source.ports) - set(stage.ports)):
        if port in supplies:
            supply_reasons.append(f"supply port {port} is missing")
    reasons += supply_reasons
    if open_fills:
        # Fill cells hold no device. The flow places them after routing and joins their
        # supply pins only in the final stage, so an open supply pin is tolerated here.
        say(f"note: {len(open_fills)} fill cells have no supply connection yet")
    if not with_supply:
        say(f"supplies: neither netlist connects {'/'.join(supplies)}, so supplies are not compared")
    elif stage in with_supply and not supply_reasons:
        say(f"supplies: every {'other ' if open_fills else ''}instance of the stage has {' and '.join(f'{pin} on {pin}' for pin in supplies)}"
            + ("" if source in with_supply else "; the source has no supply pins"))

    # ports
    for port in sorted(set(source.ports) | set(stage.ports)):
        if port in supplies:
            continue
        before, after = source.ports.get(port), stage.ports.get(port)
        if before is None:
            reasons.append(f"port {port} ({after}) was added")
        elif after is None:
            reasons.append(f"port {port} ({before}) is missing")
        elif before != after:
            reasons.append(f"port {port} is {before} in the source and {after} in the stage")
    signal_ports = [port for port in source.ports if port not in supplies]
    say(f"ports: {sum(stage.ports.get(port) == source.ports[port] for port in signal_ports)} of {len(signal_ports)} match, "
        f"supply ports of the stage: {some(port for port in stage.ports if port in supplies) or 'none'}")

    # signal connections
    wanted, found = groups(source, common, supplies), groups(stage, common, supplies)
    found_by_members = {members: net for net, members in found.items()}
    renamed = {net: found_by_members[members] for net, members in wanted.items()
               if members in found_by_members and found_by_members[members] != net}
    where_found = {terminal: net for net, members in found.items() for terminal in members}
    differing = 0
    for net, members in sorted(wanted.items()):
        if members in found_by_members:
            continue
        differing += 1
        open_pins = sorted(terminal for terminal in members if terminal not in where_found)
        there = [f"{other} ({some(found[other], 6)})" for other in sorted({where_found[t] for t in members if t in where_found})]
        there += [f"nothing for {some(open_pins, 6)}"] if open_pins else []
        reasons.append(f"source net {net} ({some(members, 6)}) lies in the stage on {' and '.join(there)}")
    where_wanted = {terminal for members in wanted.values() for terminal in members}
    for net, members in sorted(found.items()):
        if members not in set(wanted.values()) and not members & where_wanted:
            reasons.append(f"stage net {net} ({some(members, 6)}) joins pins that the source leaves open")
    say(f"connections: {len(wanted) - differing} of {len(wanted)} source nets found"
        + (f", {len(renamed)} under another name ({some(f'{a} -> {b}' for a, b in renamed.items())})" if renamed else ""))
    return reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="the netlist handed to the flow")
    parser.add_argument("stages", nargs="+", help="netlists written after flow stages")
    parser.add_argument("--fill", default=FILL, help=f"regular expression of fill masters that may be added (default {FILL})")
    parser.add_argument("--supply", action="append", help="a supply pin, on the net of the same name (default VDD and VSS)")
    args = parser.parse_args(argv)
    supplies = tuple(args.supply or SUPPLIES)
    try:
        source = read(args.source)
    except NetlistError as error:
        print(f"netcompare: FAIL: {error}", flush=True)
        return 1
    print(f"netcompare: source {args.source}: {len(source.instances)} instances, {len(source.ports)} ports, "
          f"{len(source.nets())} nets", flush=True)

    failed = 0
    for path in args.stages:
        try:
            stage = read(path)
        except NetlistError as error:
            print(f"netcompare: FAIL: {error}", flush=True)
            failed += 1
            continue
        print(f"netcompare: stage {path}: {len(stage.instances)} instances, {len(stage.ports)} ports", flush=True)
        if stage.module != source.module:
            print(f"netcompare: note: module {stage.module} is compared with {source.module}", flush=True)
        reasons = compare(source, stage, args.fill, supplies, say=lambda text: print(f"netcompare:   {text}", flush=True))
        if reasons:
            failed += 1
            print(f"netcompare: FAIL: {path} differs from {args.source} in {len(reasons)} {'way' if len(reasons) == 1 else 'ways'}:", flush=True)
            for reason in reasons[:40]:
                print(f"netcompare:   {reason}", flush=True)
            if len(reasons) > 40:
                print(f"netcompare:   and {len(reasons) - 40} more", flush=True)
        else:
            print(f"netcompare: PASS: {path} matches {args.source}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
