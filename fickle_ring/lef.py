"""LEF abstracts written from each cell's GDS."""

import argparse
import sys
from pathlib import Path

from fickle_ring import ROOT
from fickle_ring.draw import DrawError, load_description
from fickle_ring.template import TemplateError, load_template
from fickle_ring.gds import read_cell

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
BOUNDARY = (189, 4)

USES = {"signal": "SIGNAL", "power": "POWER", "ground": "GROUND"}
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


class LefError(RuntimeError):
    pass


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rectangles(region, dbu):
    out = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            if piece.area() != box.area():
                raise LefError("Metal1 has a shape that is not Manhattan")
            out.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(out, key=lambda r: (r[1], r[0]))


def abstract(gds, name, pins, site):
    """Return the LEF MACRO text of cell 'name' in 'gds'; pins maps name to direction and use."""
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

    unknown = sorted(set(labels) - set(pins))
    if unknown:
        raise LefError(f"{gds}: labels {', '.join(unknown)} are not pins of {name}")
    missing = sorted(set(pins) - set(labels))
    if missing:
        raise LefError(f"{gds}: pins {', '.join(missing)} of {name} have no Metal1 label")

    pin_metal = {}
    used = db.Region()
    for pin, point in labels.items():
        shape = metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        if shape.is_empty():
            raise LefError(f"{gds}: label {pin} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) "
                           f"is not on Metal1")
        if not (used & shape).is_empty():
            raise LefError(f"{gds}: pin {pin} shares its Metal1 with another pin")
        used += shape
        pin_metal[pin] = shape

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
    site = {"name": template["site"]["name"], "width": template["site"]["width"],
            "height": template["cell"]["height"]}
    text = abstract(gds, name, cell.pins, site)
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
    except (LefError, DrawError, TemplateError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
