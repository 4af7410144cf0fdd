"""Template bands added to a drawn cell's GDS: NWell, pSD and the boundary, edge to edge."""

# Magic 8.3 drops part of the second MASKHINTS_PSD rectangle in some cells (fr_strs_1
# lost most of its upper band), so the bands are merged in here after Magic has written
# the GDS. Only these three layers are touched.

import sys
from pathlib import Path

from fickle_ring.gds import read_cell
from fickle_ring.template import TemplateError, load_template

NWELL = (31, 0)
PSD = (14, 0)
BOUNDARY = (189, 4)


class BandError(RuntimeError):
    pass


def bands(template, width):
    height = template["cell"]["height"]
    nwell = template["nwell"]
    psd = template["psd"]
    side = psd["beyond_side"]
    return {
        NWELL: [(-nwell["beyond_side"], nwell["bottom"],
                 width + nwell["beyond_side"], height + nwell["above_top"])],
        PSD: [(-side, psd["tap_bottom"], width + side, psd["tap_top"]),
              (-side, psd["pmos_bottom"], width + side, psd["pmos_top"])],
        BOUNDARY: [(0, 0, width, height)],
    }


def add_bands(gds, name, template, width):
    """Merge the bands into cell 'name' of 'gds'; returns the area added per layer in um2."""
    import klayout.db as db

    layout, cell = read_cell(gds, name, BandError)
    dbu = layout.dbu

    added = {}
    for spec, boxes in bands(template, width).items():
        index = layout.layer(*spec)
        before = db.Region(cell.shapes(index)).merged()
        wanted = db.Region()
        for x1, y1, x2, y2 in boxes:
            wanted.insert(db.DBox(x1, y1, x2, y2).to_itype(dbu))
        missing = wanted - before
        added[spec] = missing.area() * dbu * dbu
        merged = (before + wanted).merged()
        cell.shapes(index).clear()
        cell.shapes(index).insert(merged)
    layout.write(str(gds))
    return added


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 3:
        print("usage: python -m fickle_ring.bands GDS CELL WIDTH_UM", file=sys.stderr)
        return 2
    try:
        added = add_bands(args[0], args[1], load_template(), float(args[2]))
    except (BandError, TemplateError, ValueError) as error:
        print(f"bands: {error}", file=sys.stderr)
        return 1
    print("bands: " + ", ".join(f"{l}/{d} +{a:.3f} um2" for (l, d), a in added.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
