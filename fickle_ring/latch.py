"""Shared diffusion strips with a five-row routing channel, for latches and flip-flops."""


def r(value):
    return round(value, 3)


CUT = 0.16
GATE = 0.13
CUT_TO_GATE = 0.11
CUT_IN_ACTIV = 0.07
GATE_SPACE = 0.18
ENDCAP = 0.18
ACTIV_SPACE = 0.21
OVERHANG = 0.23
METAL_END = 0.05
POLY_SPACE = 0.18
POLY_TO_ACTIV = 0.07
PAD = 0.30
PAD_METAL = CUT + 2 * METAL_END
JOG = 0.16
CONTACT_TO_ACTIV = 0.14

# Every NMOS sits on one bottom edge, 0.33 um above the substrate tap as the kit's nFET to
# tap rule asks, and every PMOS under one top edge. The channel between them holds five
# rows of Metal1 and poly contacts. Rows 1 and 3 carry the clock lines across a whole
# strip, so every net that crosses the channel does it in poly: a shared gate, a poly
# column over a contact (a poly via), or the two halves of a split gate.
N_BOTTOM = 0.48
P_TOP = 3.30
ROW_PITCH = 0.34
N_TOP_MAX = 0.90
P_BOTTOM_MIN = 2.70
ROWS = tuple(r(N_TOP_MAX + CONTACT_TO_ACTIV + k * ROW_PITCH) for k in range(5))

# gaps beside a poly via, whose pads need 0.48 um to pads on neighbouring rows, and
# around a crossing, whose jog passes between two pads one of which is nudged
VIA_GAP = r(PAD + POLY_SPACE - CUT / 2 - GATE / 2)
CROSSING_GAP = 0.295
# a split gate's jog clears the pad beside it by this much, centre to centre
JOG_CLEAR = r(PAD / 2 + POLY_SPACE + GATE / 2)
# pads of a gate 0.31 um from its neighbour move this far away from it
NUDGE = 0.085

ROUTES = ("rail", "row", "through")


class StripError(ValueError):
    pass


def contact(name, gap=CUT_TO_GATE, n="row", p="row", n_cut_top=None, p_cut_bottom=None):
    """A contact column; n and p say where its Metal1 goes on each side.

    "rail" runs to the supply rail, "row" to the nearest channel row, and "through" on
    either side joins the NMOS and PMOS contacts straight across the channel. n_cut_top
    and p_cut_bottom keep the cuts clear of Metal1 that passes between cut and channel.
    """
    for side in (n, p):
        if side not in ROUTES:
            raise StripError(f"contact {name}: unknown route '{side}'")
    return {"kind": "contact", "name": name, "gap": gap, "n": n, "p": p,
            "n_cut_top": n_cut_top, "p_cut_bottom": p_cut_bottom}


def gate(name, wn, wp, gap=CUT_TO_GATE, shared=True):
    """A gate column; shared draws one poly from below the NMOS to above the PMOS."""
    return {"kind": "gate", "name": name, "gap": gap, "wn": wn, "wp": wp, "shared": shared}


def place(x0, columns):
    """Left edges of the columns, the first contact's cut inside Activ that starts at x0."""
    if not columns or columns[0]["kind"] != "contact" or columns[-1]["kind"] != "contact":
        raise StripError("a strip must start and end with a contact column")
    placed = []
    x = r(x0 + CUT_IN_ACTIV)
    previous = None
    for column in columns:
        if previous is not None:
            minimum = GATE_SPACE if previous["kind"] == column["kind"] == "gate" else CUT_TO_GATE
            if column["kind"] == previous["kind"] == "contact":
                raise StripError("two contact columns in a row have no gate between them")
            if column["gap"] < minimum - 1e-9:
                raise StripError(f"gap {column['gap']} um before {label(column)} is under {minimum} um")
            x = r(x + column["gap"])
        size = CUT if column["kind"] == "contact" else GATE
        placed.append({**column, "x": x, "centre": r(x + size / 2)})
        x = r(x + size)
        previous = column
    return placed


def label(column):
    return f"{column['kind']} {column['name']}"


class Strip:
    """Columns of one shared NMOS and PMOS strip, drawn into a cell."""

    def __init__(self, cell, x0, columns):
        self.cell = cell
        self.columns = place(x0, columns)
        self.right = r(self.columns[-1]["x"] + CUT + CUT_IN_ACTIV)
        self.column = {}
        for column in self.columns:
            if column["name"] in self.column:
                raise StripError(f"{cell.name}: two columns named {column['name']}")
            self.column[column["name"]] = column

    def __getitem__(self, name):
        return self.column[name]

    def width_beside(self, index, side):
        widths = []
        for neighbour in (index - 1, index + 1):
            if 0 <= neighbour < len(self.columns) and self.columns[neighbour]["kind"] == "gate":
                widths.append(self.columns[neighbour]["w" + side])
        return min(widths)

    def activ_edge(self, index, step, side):
        """Where a gate's Activ on one side ("n" or "p") ends towards step (-1 or 1).

        Across a contact the Activ reaches past the cut, unless the gate beyond is
        narrower on that side; then it stops just past this gate's drain extension, so
        that the step in Activ keeps its distance from the narrower gate's poly.
        """
        column = self.columns[index]
        neighbour = self.columns[index + step]
        if neighbour["kind"] == "gate":
            return neighbour["x"] if step > 0 else r(neighbour["x"] + GATE)
        beyond = index + 2 * step
        if 0 <= beyond < len(self.columns) and self.columns[beyond]["w" + side] < column["w" + side]:
            near = r(column["x"] + GATE) if step > 0 else column["x"]
            return r(near + step * OVERHANG)
        return r(neighbour["x"] + CUT + CUT_IN_ACTIV) if step > 0 else r(neighbour["x"] - CUT_IN_ACTIV)

    def draw(self, n_top_max=N_TOP_MAX, p_bottom_min=P_BOTTOM_MIN):
        cell = self.cell
        paint = cell.paint
        rail = cell.template["rail"]["width"] / 2
        height = cell.height
        columns = self.columns

        # Activ: each gate's own width from the column before it to the column after it
        for index, column in enumerate(columns):
            if column["kind"] != "gate":
                continue
            n_top = r(N_BOTTOM + column["wn"])
            p_bottom = r(P_TOP - column["wp"])
            if column["wn"] > r(n_top_max - N_BOTTOM) + 1e-9:
                raise StripError(f"{cell.name}: gate {column['name']} NMOS width {column['wn']} "
                                 f"over {r(n_top_max - N_BOTTOM)}")
            if column["wp"] > r(P_TOP - p_bottom_min) + 1e-9:
                raise StripError(f"{cell.name}: gate {column['name']} PMOS width {column['wp']} "
                                 f"over {r(P_TOP - p_bottom_min)}")
            paint("ndiff", self.activ_edge(index, -1, "n"), N_BOTTOM, self.activ_edge(index, 1, "n"), n_top)
            paint("pdiff", self.activ_edge(index, -1, "p"), p_bottom, self.activ_edge(index, 1, "p"), P_TOP)

            # gate poly inside the strips, or one column across the channel
            gx = column["x"]
            if column["shared"]:
                paint("poly", gx, r(N_BOTTOM - ENDCAP), r(gx + GATE), r(P_TOP + ENDCAP))
            else:
                paint("poly", gx, r(N_BOTTOM - ENDCAP), r(gx + GATE), n_top)
                paint("poly", gx, p_bottom, r(gx + GATE), r(P_TOP + ENDCAP))
            column["n_top"] = n_top
            column["p_bottom"] = p_bottom

        # contacts and their Metal1
        for index, column in enumerate(columns):
            if column["kind"] != "contact":
                continue
            x = column["x"]
            n_cut = [r(N_BOTTOM + CUT_IN_ACTIV), r(N_BOTTOM + self.width_beside(index, "n") - CUT_IN_ACTIV)]
            p_cut = [r(P_TOP - self.width_beside(index, "p") + CUT_IN_ACTIV), r(P_TOP - CUT_IN_ACTIV)]
            if column["n_cut_top"] is not None:
                n_cut[1] = min(n_cut[1], column["n_cut_top"])
            if column["p_cut_bottom"] is not None:
                p_cut[0] = max(p_cut[0], column["p_cut_bottom"])
            for side, (low, high) in (("n", n_cut), ("p", p_cut)):
                if high - low < CUT - 1e-9:
                    raise StripError(f"{cell.name}: contact {column['name']} has no room for a "
                                     f"{side.upper()}MOS cut")
                paint("ndc" if side == "n" else "pdc", x, low, r(x + CUT), high)

            # Metal1 from the cuts
            n_bottom, p_top = r(n_cut[0] - METAL_END), r(p_cut[1] + METAL_END)
            if "through" in (column["n"], column["p"]):
                paint("metal1", x, n_bottom, r(x + CUT), p_top)
                continue
            if column["n"] == "rail":
                paint("metal1", x, -rail, r(x + CUT), r(n_cut[1] + METAL_END))
            else:
                paint("metal1", x, n_bottom, r(x + CUT), r(ROWS[0] + CUT))
            if column["p"] == "rail":
                paint("metal1", x, r(p_cut[0] - METAL_END), r(x + CUT), r(height + rail))
            else:
                paint("metal1", x, ROWS[-1], r(x + CUT), p_top)
        return self


# routing in the channel

def pad(cell, centre, row, poly_centre=None, metal=True):
    """Poly contact on a row, its 0.30 um poly pad centred at poly_centre (default: the cut)."""
    cut = ROWS[row]
    poly_centre = centre if poly_centre is None else poly_centre
    cell.paint("poly", r(poly_centre - PAD / 2), r(cut - CUT_IN_ACTIV),
               r(poly_centre + PAD / 2), r(cut + CUT + CUT_IN_ACTIV))
    cell.paint("pc", r(centre - CUT / 2), cut, r(centre + CUT / 2), r(cut + CUT))
    if metal:
        cell.paint("metal1", r(centre - PAD_METAL / 2), cut, r(centre + PAD_METAL / 2), r(cut + CUT))


def line(cell, row, x1, x2):
    """Metal1 on a row from x1 to x2."""
    cell.paint("metal1", r(x1), ROWS[row], r(x2), r(ROWS[row] + CUT))


def span(cell, row, centre1, centre2):
    """Metal1 on a row between two pads or columns, ends covered as a pad's are."""
    left, right = sorted((centre1, centre2))
    line(cell, row, r(left - PAD_METAL / 2), r(right + PAD_METAL / 2))


def riser(cell, centre, row1, row2):
    """Metal1 column of a cut's width from one row to another."""
    low, high = sorted((row1, row2))
    cell.paint("metal1", r(centre - CUT / 2), ROWS[low], r(centre + CUT / 2), r(ROWS[high] + CUT))


def poly_via(cell, centre, rows):
    """Poly column over a contact with a poly contact on each row given."""
    low, high = min(rows), max(rows)
    cell.paint("poly", r(centre - GATE / 2), ROWS[low], r(centre + GATE / 2), r(ROWS[high] + CUT))
    for row in rows:
        pad(cell, centre, row)


def gate_pads(cell, column, rows, offset=0.0):
    """Poly contacts on a shared gate, shifted by offset where a neighbour is close."""
    centre = column["centre"]
    for row in rows:
        pad(cell, r(centre + offset), row)


def split_gate(cell, column, n_row, p_row, n_offset=0.0, p_offset=0.0):
    """Halves of a split gate, each up or down to a poly contact of its own."""
    if ROWS[p_row] - ROWS[n_row] < PAD + POLY_SPACE - 1e-9:
        raise StripError(f"{cell.name}: gate {column['name']} halves on rows {n_row} and {p_row} touch")
    x, centre = column["x"], column["centre"]
    cell.paint("poly", x, column["n_top"], r(x + GATE), ROWS[n_row])
    pad(cell, r(centre + n_offset), n_row)
    cell.paint("poly", x, r(ROWS[p_row] + CUT), r(x + GATE), column["p_bottom"])
    pad(cell, r(centre + p_offset), p_row)


def jog_band(p_bottom, high_row):
    """Bottom edge of a poly jog between a row's pads and the PMOS strip above it."""
    bottom = r(ROWS[high_row] + CUT + CUT_IN_ACTIV + POLY_SPACE)
    if r(p_bottom - POLY_TO_ACTIV) - bottom < JOG - 1e-9:
        raise StripError(f"no room for a poly jog between row {high_row} and the PMOS at {p_bottom}")
    return bottom


def drop(cell, column, jog_at, low_row, high_row):
    """PMOS half of a split gate: down to a jog under the strip, across to jog_at, down to low_row."""
    bottom = jog_band(column["p_bottom"], high_row)
    x, half = column["x"], GATE / 2
    cell.paint("poly", x, bottom, r(x + GATE), column["p_bottom"])
    cell.paint("poly", min(x, r(jog_at - half)), bottom, max(r(x + GATE), r(jog_at + half)),
               r(bottom + JOG))
    cell.paint("poly", r(jog_at - half), r(ROWS[low_row] + CUT), r(jog_at + half), r(bottom + JOG))


def crossing(cell, near, far, low_row, high_row, jog_at, near_offset=0.0, far_offset=0.0):
    """Two split gates whose halves cross, as the clocks of neighbouring pass gates do.

    The near gate's NMOS half and the far gate's PMOS half end on high_row. The near
    PMOS half drops at jog_at, between those two pads, and joins the far NMOS half in one
    poly bar on low_row, which a single poly contact serves.
    """
    near_x, far_x = near["x"], far["x"]
    far_pad = r(far["centre"] + far_offset)

    # near NMOS half and far PMOS half on the high row
    cell.paint("poly", near_x, near["n_top"], r(near_x + GATE), ROWS[high_row])
    pad(cell, r(near["centre"] + near_offset), high_row)
    cell.paint("poly", far_x, r(ROWS[high_row] + CUT), r(far_x + GATE), far["p_bottom"])
    pad(cell, far_pad, high_row)

    # far NMOS half on the low row, joined there by the near PMOS half
    cell.paint("poly", far_x, far["n_top"], r(far_x + GATE), ROWS[low_row])
    pad(cell, far_pad, low_row)
    drop(cell, near, jog_at, low_row, high_row)
    low = ROWS[low_row]
    cell.paint("poly", min(r(jog_at - GATE / 2), r(far_pad - PAD / 2)), r(low - CUT_IN_ACTIV),
               max(r(jog_at + GATE / 2), r(far_pad + PAD / 2)), r(low + CUT + CUT_IN_ACTIV))


def lone_crossing(cell, column, low_row, high_row, jog_at):
    """A split gate alone: its NMOS half ends on high_row, its PMOS half drops at jog_at to low_row."""
    x = column["x"]
    cell.paint("poly", x, column["n_top"], r(x + GATE), ROWS[high_row])
    pad(cell, column["centre"], high_row)
    drop(cell, column, jog_at, low_row, high_row)
    pad(cell, jog_at, low_row)


# Metal2 jumper over the channel
VIA = 0.20
VIA_METAL1_SIDE = 0.005
VIA_METAL_END = 0.045
JUMPER_MIDDLE = r(ROWS[0] + CUT - VIA / 2 - VIA_METAL_END)


def landing(cell, centre, middle=JUMPER_MIDDLE):
    """Via1 on a contact column, its Metal1 stretched along the column."""
    half = VIA / 2
    cell.paint("metal1", r(centre - half - VIA_METAL1_SIDE), r(middle - half - VIA_METAL_END),
               r(centre + half + VIA_METAL1_SIDE), r(middle + half + VIA_METAL_END))
    cell.paint("via1", r(centre - half), r(middle - half), r(centre + half), r(middle + half))


def jumper(cell, centres, middle=JUMPER_MIDDLE):
    """Metal2 joining the via1 landings at the given centres."""
    if len(centres) < 2:
        raise StripError(f"{cell.name}: a jumper needs two landings, got {len(centres)}")
    for centre in centres:
        landing(cell, centre, middle)
    reach = r(VIA / 2 + VIA_METAL_END + 0.005)
    cell.paint("metal2", r(min(centres) - reach), r(middle - VIA / 2),
               r(max(centres) + reach), r(middle + VIA / 2))
