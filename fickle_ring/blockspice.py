"""SPICE schematic of a block from its netlist."""

import argparse
import sys
from pathlib import Path

from fickle_ring import netcompare
from fickle_ring.cdl import CdlError, logical_lines

SUPPLIES = ("VDD", "VSS")


class SchematicError(RuntimeError):
    pass


def subcircuit_ports(paths):
    """Port lists of every .subckt in the given SPICE files, by name."""
    ports = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise SchematicError(f"{path}: no such SPICE file")
        try:
            for _, line in logical_lines(path):
                fields = line.split()
                if len(fields) >= 2 and fields[0].lower() == ".subckt":
                    ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
        except CdlError as error:
            raise SchematicError(str(error)) from None
    return ports


def write(netlist, masters, source_name="", generator="fickle_ring/blockspice.py"):
    """Text of a .subckt for the netlist, with VDD and VSS on every instance.

    The ports keep the order of the module header, which is the order that Yosys reports,
    and a bus port gives one port a bit, in the order that Yosys gives them.
    """
    ports = list(netlist.ports)

    lines = [f"* {netlist.module}, written by {generator}" + (f" from {source_name}" if source_name else ""),
             "", f".subckt {netlist.module} {' '.join(ports + list(SUPPLIES))}"]
    for instance, master in netlist.instances.items():
        if master not in masters:
            raise SchematicError(f"no subcircuit for {master} ({instance})")

        # connect each pin, with VDD and VSS from the rails and a net of its own where open
        nets = []
        for pin in masters[master]:
            net = netlist.pins.get((instance, pin))
            if pin in SUPPLIES:
                net = pin
            elif net is None:
                net = f"{instance}_{pin}_open"
            elif net.startswith("1'b"):
                raise SchematicError(f"{instance}/{pin} is tied to a constant; use a tie cell")
            # A bus port keeps its brackets, as the layout's pin labels do, so that LVS pairs
            # the pins by name. Inner bus bits become plain names.
            nets.append(net if net in netlist.ports else net.replace("[", "_").replace("]", ""))
        extra = {pin for (name, pin) in netlist.pins if name == instance} - set(masters[master])
        if extra:
            raise SchematicError(f"{instance} ({master}) has no pin {', '.join(sorted(extra))}")
        lines.append(f"X{instance} {' '.join(nets)} {master}")
    lines += [".ends", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a block's SPICE schematic from its Verilog netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--spice", type=Path, action="append", default=[], required=True,
                        help="SPICE file with subcircuits of the cells used")
    arguments = parser.parse_args(argv)

    try:
        netlist = netcompare.read(arguments.netlist)
        masters = subcircuit_ports(arguments.spice)
        text = write(netlist, masters, source_name=str(arguments.netlist))
    except (SchematicError, netcompare.NetlistError) as error:
        sys.exit(f"blockspice: {error}")

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"{arguments.output}: {netlist.module}, {len(netlist.instances)} instances, {len(netlist.ports)} ports")


if __name__ == "__main__":
    main()
