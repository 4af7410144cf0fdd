"""Cell layout descriptions and their Magic Tcl scripts."""

import math

GRID = 0.005

# Magic layer names accepted in a description
LAYERS = {
    "nwell",
    "ndiff", "pdiff",
    "psd", "nsd",
    "ndc", "pdc", "psc", "nsc",
    "poly", "pc",
    "metal1",
    "via1", "metal2",
}


class LayoutError(ValueError):
    pass


def on_grid(value):
    steps = value / GRID
    return math.isclose(steps, round(steps), abs_tol=1e-6)


def fmt(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def check_grid(where, *values):
    for value in values:
        if not on_grid(value):
            raise LayoutError(f"{where}: {value} um is off the {GRID} um grid")


class Cell:
    """Rectangles, labels and cell properties on the template grid."""

    def __init__(self, name, template, sites):
        self.name = name
        self.template = template
        self.sites = sites
        self.width = round(sites * template["site"]["width"], 3)
        self.height = template["cell"]["height"]
        self.shapes = []
        self.labels = []
        self.pins = {}
        self.net_labels = []

    def paint(self, layer, x1, y1, x2, y2):
        if layer not in LAYERS:
            raise LayoutError(f"{self.name}: unknown layer '{layer}'")
        where = f"{self.name}: {layer} ({x1}, {y1}, {x2}, {y2})"
        check_grid(where, x1, y1, x2, y2)
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{where}: empty rectangle")
        self.shapes.append((layer, x1, y1, x2, y2))

    def pin(self, name, direction, x1, y1, x2, y2, use="signal"):
        """Label a Metal1 pin; the order of calls is the port order."""
        check_grid(f"{self.name}: pin {name}", x1, y1, x2, y2)
        self.labels.append((name, x1, y1, x2, y2))
        self.pins[name] = {"direction": direction, "use": use}

    def label(self, name, x1, y1, x2, y2):
        """Name an inner net on its Metal1 with a label that is not a port."""
        check_grid(f"{self.name}: label {name}", x1, y1, x2, y2)
        self.net_labels.append((name, x1, y1, x2, y2))

    def supply_pins(self):
        """Label both rails as the last ports, VDD then VSS."""
        rail = self.template["rail"]["width"] / 2
        self.pin("VDD", "inout", 0, self.height - rail, self.width, self.height + rail, use="power")
        self.pin("VSS", "inout", 0, -rail, self.width, rail, use="ground")

    def template_rows(self):
        """Rails, taps, NWell and the pSD bands of the cell template."""
        t = self.template
        w, h = self.width, self.height
        rail = t["rail"]["width"] / 2
        self.paint("metal1", 0, -rail, w, rail)
        self.paint("metal1", 0, h - rail, w, h + rail)

        # tap strips under the rails
        tap = t["tap"]
        self.paint("psd", 0, -tap["half_height"], w, tap["half_height"])
        self.paint("nsd", 0, h - tap["half_height"], w, h + tap["half_height"])
        cut = tap["contact"]
        x = tap["first_contact"]
        while x + cut <= w:
            self.paint("psc", x, -cut / 2, x + cut, cut / 2)
            self.paint("nsc", x, h - cut / 2, x + cut, h + cut / 2)
            x = round(x + t["site"]["width"], 3)

        nwell = t["nwell"]
        self.paint("nwell", -nwell["beyond_side"], nwell["bottom"],
                   w + nwell["beyond_side"], h + nwell["above_top"])

    def psd_bands(self):
        t = self.template["psd"]
        x1, x2 = -t["beyond_side"], self.width + t["beyond_side"]
        return [(x1, t["tap_bottom"], x2, t["tap_top"]),
                (x1, t["pmos_bottom"], x2, t["pmos_top"])]

    def tcl(self, gds_path):
        """Magic batch script that draws the cell and writes its GDS."""
        lines = [
            "drc off",
            "random seed 1",
            f"cellname rename (UNNAMED) {self.name}",
            f"load {self.name}",
            "units microns",
        ]
        for layer, x1, y1, x2, y2 in self.shapes:
            lines.append(f"box {fmt(x1)}um {fmt(y1)}um {fmt(x2)}um {fmt(y2)}um")
            lines.append(f"paint {layer}")
        for index, (name, x1, y1, x2, y2) in enumerate(self.labels, start=1):
            lines.append(f"box {fmt(x1)}um {fmt(y1)}um {fmt(x2)}um {fmt(y2)}um")
            lines.append(f"label {name} c metal1")
            lines.append(f"port make {index}")
        for name, x1, y1, x2, y2 in self.net_labels:
            lines.append(f"box {fmt(x1)}um {fmt(y1)}um {fmt(x2)}um {fmt(y2)}um")
            lines.append(f"label {name} c metal1")

        # boundary and pSD bands as cell properties
        lines.append(f'property FIXED_BBOX "0 0 {fmt(self.width)} {fmt(self.height)}"')
        bands = " ".join(" ".join(map(fmt, band)) for band in self.psd_bands())
        lines.append(f'property MASKHINTS_PSD "{bands}"')

        # report Magic's own DRC count, then write the GDS in this run
        lines += [
            "select top cell",
            "drc style drc(full)",
            "drc check",
            "drc catchup",
            'puts "magic drc: [drc list count total] errors"',
            "drc listall why",
            f"gds write {gds_path}",
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"
