"""LEF abstracts written from each cell's GDS."""

import argparse
import sys
from pathlib import Path

from fickle_ring import ROOT
from fickle_ring.cdl import CdlError, read_schematic
from fickle_ring.draw import DrawError, load_description
from fickle_ring.template import TemplateError, load_template
from fickle_ring.gds import read_cell

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL1_PIN = (8, 2)
VIA1 = (19, 0)
METAL2 = (10, 0)
BOUNDARY = (189, 4)

USES = {"signal": "SIGNAL", "power": "POWER", "ground": "GROUND"}
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


class LefError(RuntimeError):
    pass


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def area(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def rectangles(region, dbu):
    out = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            if piece.area() != box.area():
                raise LefError("Metal1 has a shape that is not Manhattan")
            out.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(out, key=lambda r: (r[1], r[0]))


def antenna_areas(layer, metal, db):
    """Return (gate area, drain diffusion area) in dbu^2 that a Metal1 net reaches.

    The net is followed through Via1 and Metal2, Cont and GatPoly, and Cont and the
    diffusion between gates.
    """
    layers = {}
    for label, spec in (("Activ", ACTIV), ("GatPoly", GATPOLY), ("Cont", CONT)):
        layers[label] = layer(spec)
        if layers[label].is_empty():
            raise LefError(f"no {label} {spec[0]}/{spec[1]} in the layout")
    activ, poly, cont = layers["Activ"], layers["GatPoly"], layers["Cont"]
    diffusion = (activ - poly).merged()
    metal1, via1, metal2 = layer(METAL1).merged(), layer(VIA1), layer(METAL2).merged()

    # grow the net until no layer adds a shape
    net = {"metal1": metal.merged(), "metal2": db.Region(), "poly": db.Region(),
           "diffusion": db.Region()}
    while True:
        cuts = cont.interacting(net["metal1"])
        vias = via1.interacting(net["metal1"]) + via1.interacting(net["metal2"])
        grown = {
            "metal1": metal1.interacting(net["metal1"] + vias + cont.interacting(
                net["poly"] + net["diffusion"])),
            "metal2": metal2.interacting(vias),
            "poly": poly.merged().interacting(cuts),
            "diffusion": diffusion.interacting(cuts),
        }
        if all(grown[key].area() == net[key].area() for key in net):
            break
        net = {key: net[key] + grown[key] for key in net}
        net = {key: region.merged() for key, region in net.items()}
    return (net["poly"] & activ).area(), net["diffusion"].area()


def abstract(gds, name, pins, site, nets=()):
    """Return the LEF MACRO text of cell 'name' in 'gds'.

    pins maps each port to its direction and use, in port order. A label that is no
    pin must name one of nets, the inner nets of the schematic.
    """
    import klayout.db as db

    layout, cell = read_cell(gds, name, LefError)
    dbu = layout.dbu

    def layer(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    boundary = layer(BOUNDARY)
    if boundary.is_empty():
        raise LefError(f"{gds}: {name} has no prBoundary {BOUNDARY}")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds}: {name} boundary does not start at the origin")
    width, height = box.width() * dbu, box.height() * dbu
    if abs(height - site["height"]) > 1e-6:
        raise LefError(f"{gds}: {name} is {height} um high, the site {site['height']} um")
    sites = width / site["width"]
    if abs(sites - round(sites)) > 1e-6:
        raise LefError(f"{gds}: {name} is {width} um wide, not a whole number of sites")

    metal = layer(METAL1).merged()
    labels = {}
    for spec in (METAL1_TEXT, METAL1_PIN):
        index = layout.find_layer(*spec)
        if index is None:
            continue
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                labels.setdefault(text.string, text.position())
            iterator.next()

    unknown = sorted(set(labels) - set(pins) - set(nets))
    if unknown:
        raise LefError(f"{gds}: labels {', '.join(unknown)} name no port or net of {name}")
    missing = sorted(set(pins) - set(labels))
    if missing:
        raise LefError(f"{gds}: pins {', '.join(missing)} of {name} have no Metal1 label")

    def under(label):
        point = labels[label]
        shape = metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        if shape.is_empty():
            raise LefError(f"{gds}: label {label} at ({point.x * dbu:.3f}, "
                           f"{point.y * dbu:.3f}) is not on Metal1")
        return shape

    pin_metal = {}
    used = db.Region()
    for pin in pins:
        shape = under(pin)
        if not (used & shape).is_empty():
            raise LefError(f"{gds}: pin {pin} shares its Metal1 with another pin")
        used += shape
        pin_metal[pin] = shape
    for net in sorted(set(labels) - set(pins)):
        if not (under(net) & used).is_empty():
            raise LefError(f"{gds}: net label {net} sits on the Metal1 of a pin")

    # antenna data of the signal pins, in um2
    antenna = {}
    for pin, meta in pins.items():
        if meta["use"] != "signal":
            continue
        gate, drain = antenna_areas(layer, pin_metal[pin], db)
        gate, drain = gate * dbu * dbu, drain * dbu * dbu
        if meta["direction"] == "input" and gate <= 0 and drain <= 0:
            raise LefError(f"{gds}: input {pin} of {name} reaches neither a gate nor diffusion")
        if meta["direction"] == "output" and drain <= 0:
            raise LefError(f"{gds}: output {pin} of {name} reaches no drain diffusion")
        antenna[pin] = (gate, drain)

    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(width)} BY {um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site['name']} ;",
    ]
    for pin, meta in pins.items():
        lines += [
            f"  PIN {pin}",
            f"    DIRECTION {DIRECTIONS[meta['direction']]} ;",
            f"    USE {USES[meta['use']]} ;",
        ]
        if meta["use"] != "signal":
            lines.append("    SHAPE ABUTMENT ;")
        elif meta["direction"] == "input":
            # an input into a transmission gate reaches diffusion only, as the kit's antenna cells do
            if antenna[pin][0] > 0:
                lines += ["    ANTENNAMODEL OXIDE1 ;",
                          f"      ANTENNAGATEAREA {area(antenna[pin][0])} LAYER Metal1 ;"]
            if antenna[pin][1] > 0:
                lines.append(f"    ANTENNADIFFAREA {area(antenna[pin][1])} LAYER Metal1 ;")
        elif meta["direction"] == "output":
            lines.append(f"    ANTENNADIFFAREA {area(antenna[pin][1])} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {um(a)} {um(b)} {um(c)} {um(d)} ;"
                  for a, b, c, d in rectangles(pin_metal[pin], dbu)]
        lines += ["    END", f"  END {pin}"]
    # Metal2 carries only inner jumpers, so all of it is obstruction
    obstructions = [("Metal1", metal - used), ("Metal2", layer(METAL2).merged())]
    if not all(region.is_empty() for _, region in obstructions):
        lines.append("  OBS")
        for layer_name, region in obstructions:
            if region.is_empty():
                continue
            lines.append(f"    LAYER {layer_name} ;")
            lines += [f"      RECT {um(a)} {um(b)} {um(c)} {um(d)} ;"
                      for a, b, c, d in rectangles(region, dbu)]
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def write(name, gds, out, template=None, cells_dir=ROOT / "cells"):
    template = template or load_template()
    cell = load_description(Path(cells_dir) / f"{name}.py").build(template)
    schematic = read_schematic(Path(cells_dir) / f"{name}.spice")

    # ports and their order come from the schematic, direction and use from the layout
    if sorted(cell.pins) != sorted(schematic.ports):
        raise LefError(f"{name}: the layout's pins {', '.join(cell.pins)} are not the "
                       f"schematic's ports {', '.join(schematic.ports)}")
    pins = {port: cell.pins[port] for port in schematic.ports}
    nets = {net for device in schematic.devices for net in device.terminals} - set(pins)
    site = {"name": template["site"]["name"], "width": template["site"]["width"],
            "height": template["cell"]["height"]}
    text = abstract(gds, name, pins, site, nets)
    header = (f"# {name} abstract, generated by fickle_ring/lef.py from its GDS\n"
              "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(header + text + "\nEND LIBRARY\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lef"))
    args = parser.parse_args(argv)
    try:
        template = load_template()
        for name in args.cells:
            out = Path(args.out) / f"{name}.lef"
            write(name, Path(args.gds) / f"{name}.gds", out, template)
            print(f"lef: {name} -> {out}", flush=True)
    except (LefError, DrawError, TemplateError, CdlError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
