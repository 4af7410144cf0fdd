"""Symmetric C-element core: one diffusion strip each for the NMOS and PMOS networks, then the output inverter."""

# Both networks share one poly order (gates B, A, Q, A, B). The diffusion nodes are
#   NMOS  m1 VSS m2 m1 X m2      PMOS  n1 VDD n2 n1 X n2
# The m1 and n1 jumpers run in lanes next to the gap, the m2 and n2 jumpers in lanes
# next to the rails, and the two A gates and the two B gates are joined by poly straps
# above and below the strips.

CUT = 0.16
GATE = 0.13
CUT_TO_GATE = 0.11
CUT_IN_ACTIV = 0.07
PITCH = CUT + 2 * CUT_TO_GATE + GATE
ACTIV_SPACE = 0.21
ENDCAP = 0.05

# heights in um, fixed by the template's rails, wells and implant bands
B_STRAP = (0.22, 0.35)
SHORT_GATE_BOTTOM = 0.53
N_BOTTOM = 0.71
N_TOP_MAX = 1.44
LOW_LANE = (0.44, 0.60)
N_LANE = (1.22, 1.38)
MID_PAD = (1.56, 1.90)
MID_LINE = (1.60, 1.86)
MID_CUT = (1.65, 1.81)
MID_POLY = (1.58, 1.88)
P_LANE = (2.08, 2.24)
P_BOTTOM = 2.06
P_TOP_MAX = 3.07
UP_LANE = (3.18, 3.34)
A_STRAP = (3.43, 3.56)
SHORT_GATE_TOP = 3.25
LOW_CONTACT_TOP = 0.99
HIGH_CONTACT_BOTTOM = 2.47
LANE_CONTACT_BOTTOM = 0.83
LANE_CONTACT_TOP = 2.95

# output inverter
OUT_N_BOTTOM = 0.48
OUT_N_TOP_MAX = 1.08
OUT_P_TOP = 3.30
OUT_P_BOTTOM_MIN = 2.38
X_PAD_LOW = (1.15, 1.45)
X_PAD_HIGH = (2.01, 2.31)


def r(value):
    return round(value, 3)


def strapped_gates(cell, gates, below, above):
    """Paint the network's gate columns, joining the pair 'below' under the NMOS strip and
    the pair 'above' over the PMOS strip; the other columns stop short of the straps."""
    for k, gate in enumerate(gates):
        bottom = B_STRAP[0] if k in below else SHORT_GATE_BOTTOM
        top = A_STRAP[1] if k in above else SHORT_GATE_TOP
        cell.paint("poly", gate, bottom, r(gate + GATE), top)
    cell.paint("poly", gates[below[0]], B_STRAP[0], r(gates[below[1]] + GATE), B_STRAP[1])
    cell.paint("poly", gates[above[0]], A_STRAP[0], r(gates[above[1]] + GATE), A_STRAP[1])


def width(wn, wp, wn_out, wp_out):
    """Width of the core from its left Activ edge to its right Activ edge."""
    return r(2 * CUT_IN_ACTIV + CUT + 5 * PITCH + ACTIV_SPACE + 0.95)


def draw(cell, x0, wn, wp, wn_out, wp_out, reset=False, output=True):
    """Draw the core with its network Activ starting at x0; returns the places that pins use.

    With reset, the network's VSS contact is left off the rail as the inner node s and
    gets a Metal2 landing. Without output, the output inverter and the Q line are left to
    the caller, and wn_out and wp_out are not used.
    """
    if not (0.35 <= wn <= r(N_TOP_MAX - N_BOTTOM)):
        raise ValueError(f"{cell.name}: network NMOS width {wn} outside 0.35 to {r(N_TOP_MAX - N_BOTTOM)}")
    if not (0.5 <= wp <= r(P_TOP_MAX - P_BOTTOM)):
        raise ValueError(f"{cell.name}: network PMOS width {wp} outside 0.5 to {r(P_TOP_MAX - P_BOTTOM)}")
    if output and not (0.3 <= wn_out <= r(OUT_N_TOP_MAX - OUT_N_BOTTOM)):
        raise ValueError(f"{cell.name}: output NMOS width {wn_out} outside 0.3 to "
                         f"{r(OUT_N_TOP_MAX - OUT_N_BOTTOM)}")
    if output and not (0.4 <= wp_out <= r(OUT_P_TOP - OUT_P_BOTTOM_MIN)):
        raise ValueError(f"{cell.name}: output PMOS width {wp_out} outside 0.4 to "
                         f"{r(OUT_P_TOP - OUT_P_BOTTOM_MIN)}")

    paint = cell.paint
    n_top = r(N_BOTTOM + wn)
    p_top = r(P_BOTTOM + wp)
    rail = cell.template["rail"]["width"] / 2
    height = cell.height

    cuts = [r(x0 + CUT_IN_ACTIV + k * PITCH) for k in range(6)]
    gates = [r(x0 + CUT_IN_ACTIV + CUT + CUT_TO_GATE + k * PITCH) for k in range(5)]
    right = r(cuts[5] + CUT + CUT_IN_ACTIV)

    # network strips
    paint("ndiff", x0, N_BOTTOM, right, n_top)
    paint("pdiff", x0, P_BOTTOM, right, p_top)

    # network gates and the A and B straps
    strapped_gates(cell, gates, (0, 4), (1, 3))

    # NMOS contacts: m1 VSS m2 m1 X m2
    low_bottom = r(N_BOTTOM + CUT_IN_ACTIV)
    n_cut_top = r(n_top - CUT_IN_ACTIV)
    n_lane_cut_top = min(n_cut_top, r(N_LANE[1] - ENDCAP))
    nmos = [
        (low_bottom, n_lane_cut_top, None, N_LANE[1]),
        (low_bottom, r(LOW_CONTACT_TOP - ENDCAP), -rail, None),
        (low_bottom, r(LOW_CONTACT_TOP - ENDCAP), LOW_LANE[0], None),
        (LANE_CONTACT_BOTTOM, n_lane_cut_top, None, N_LANE[1]),
        (LANE_CONTACT_BOTTOM, n_lane_cut_top, None, N_LANE[1]),
        (low_bottom, r(LOW_CONTACT_TOP - ENDCAP), LOW_LANE[0], None),
    ]
    if reset:
        nmos[1] = (low_bottom, r(LOW_CONTACT_TOP - ENDCAP), None, None)
    for x, (bottom, top, metal_bottom, metal_top) in zip(cuts, nmos):
        paint("ndc", x, bottom, r(x + CUT), top)
        paint("metal1", x, r(bottom - ENDCAP) if metal_bottom is None else metal_bottom,
              r(x + CUT), r(top + ENDCAP) if metal_top is None else metal_top)
    s_landing = landing(cell, cuts[1], N_JUMPER) if reset else None

    # PMOS contacts: n1 VDD n2 n1 X n2
    p_cut_bottom = r(P_BOTTOM + CUT_IN_ACTIV)
    p_cut_top = r(p_top - CUT_IN_ACTIV)
    pmos = [
        (p_cut_bottom, p_cut_top, P_LANE[0], None),
        (HIGH_CONTACT_BOTTOM, p_cut_top, None, height + rail),
        (HIGH_CONTACT_BOTTOM, p_cut_top, None, UP_LANE[1]),
        (p_cut_bottom, min(p_cut_top, LANE_CONTACT_TOP), P_LANE[0], None),
        (p_cut_bottom, min(p_cut_top, LANE_CONTACT_TOP), P_LANE[0], None),
        (HIGH_CONTACT_BOTTOM, p_cut_top, None, UP_LANE[1]),
    ]
    for x, (bottom, top, metal_bottom, metal_top) in zip(cuts, pmos):
        paint("pdc", x, bottom, r(x + CUT), top)
        paint("metal1", x, r(bottom - ENDCAP) if metal_bottom is None else metal_bottom,
              r(x + CUT), r(top + ENDCAP) if metal_top is None else metal_top)

    # jumpers: m1 and n1 beside the gap, m2 and n2 beside the rails
    lanes = {
        "m1": (cuts[0], N_LANE[0], r(cuts[3] + CUT), N_LANE[1]),
        "n1": (cuts[0], P_LANE[0], r(cuts[3] + CUT), P_LANE[1]),
        "m2": (cuts[2], LOW_LANE[0], r(cuts[5] + CUT), LOW_LANE[1]),
        "n2": (cuts[2], UP_LANE[0], r(cuts[5] + CUT), UP_LANE[1]),
    }
    for lane in lanes.values():
        paint("metal1", *lane)

    # Name the midpoints as the schematics do. The kit's KLayout LVS deck otherwise pairs
    # them from an ambiguous group and can swap m1 with m2 and n1 with n2.
    for net, lane in lanes.items():
        cell.label(net, *lane)

    # gate contacts in the middle row: B on the first gate, A on the second, Q on the third
    pads = {}
    for name, gate in (("B", gates[0]), ("A", gates[1]), ("Q", gates[2])):
        centre = r(gate + GATE / 2)
        paint("poly", r(centre - 0.15), MID_POLY[0], r(centre + 0.15), MID_POLY[1])
        paint("pc", r(centre - CUT / 2), MID_CUT[0], r(centre + CUT / 2), MID_CUT[1])
        pads[name] = (r(centre - 0.165), MID_PAD[0], r(centre + 0.165), MID_PAD[1])
    for name in ("B", "A"):
        paint("metal1", *pads[name])
    if not output:
        paint("metal1", *pads["Q"])
        return {"pads": pads, "right": right, "gates": gates, "cuts": cuts, "s": s_landing}

    # output inverter, its gate X contacted below and above the Q line
    left = r(right + ACTIV_SPACE)
    source = r(left + CUT_IN_ACTIV)
    gate = r(source + CUT + CUT_TO_GATE)
    centre = r(gate + GATE / 2)
    drain = r(left + 0.72)
    out_right = r(drain + CUT + CUT_IN_ACTIV)
    n_out_top = r(OUT_N_BOTTOM + wn_out)
    p_out_bottom = r(OUT_P_TOP - wp_out)
    paint("ndiff", left, OUT_N_BOTTOM, out_right, n_out_top)
    paint("pdiff", left, p_out_bottom, out_right, OUT_P_TOP)
    paint("poly", gate, r(OUT_N_BOTTOM - 0.18), r(gate + GATE), r(OUT_P_TOP + 0.18))
    for pad, lane in ((X_PAD_LOW, N_LANE), (X_PAD_HIGH, P_LANE)):
        paint("poly", r(centre - 0.15), pad[0], r(centre + 0.15), pad[1])
        paint("pc", r(centre - CUT / 2), lane[0], r(centre + CUT / 2), lane[1])
        paint("metal1", cuts[4], lane[0], r(centre + CUT / 2 + ENDCAP), lane[1])

    n_src_top = min(r(n_out_top - CUT_IN_ACTIV), r(LOW_CONTACT_TOP - ENDCAP))
    paint("ndc", source, r(OUT_N_BOTTOM + CUT_IN_ACTIV), r(source + CUT), n_src_top)
    paint("metal1", source, -rail, r(source + CUT), r(n_src_top + ENDCAP))
    p_src_bottom = max(r(p_out_bottom + CUT_IN_ACTIV), HIGH_CONTACT_BOTTOM)
    paint("pdc", source, p_src_bottom, r(source + CUT), r(OUT_P_TOP - CUT_IN_ACTIV))
    paint("metal1", source, r(p_src_bottom - ENDCAP), r(source + CUT), height + rail)

    n_drain = (r(OUT_N_BOTTOM + CUT_IN_ACTIV), r(n_out_top - CUT_IN_ACTIV))
    p_drain = (r(p_out_bottom + CUT_IN_ACTIV), r(OUT_P_TOP - CUT_IN_ACTIV))
    paint("ndc", drain, n_drain[0], r(drain + CUT), n_drain[1])
    paint("pdc", drain, p_drain[0], r(drain + CUT), p_drain[1])
    q_column = (drain, r(n_drain[0] - ENDCAP), r(drain + CUT), r(p_drain[1] + ENDCAP))
    paint("metal1", *q_column)

    # Q line from the drain column to the Q gate contact
    paint("metal1", *pads["Q"])
    paint("metal1", pads["Q"][0], MID_LINE[0], r(drain + CUT), MID_LINE[1])

    return {"pads": pads, "q_column": q_column, "right": out_right, "gates": gates, "cuts": cuts,
            "s": s_landing}


# input inverter of the ring stages, R to its inverse
IN_N_BOTTOM = 0.48
IN_P_TOP = 3.30
# Above this top the first source contact comes within the Metal1 space (M1.b) of the input pad.
IN_N_TOP_MAX = 1.40


def inverter_pair(cell, source, n_cut, p_cut, shared=False):
    """Draw the gates, contacts and wiring of a two-finger inverter on Activ drawn by the caller.

    The columns are source, drain and source from the contact at x = source, with the input
    contact left of the first gate and the gates joined above the PMOS. With shared, the
    first NMOS source contact belongs to the caller.
    """
    paint = cell.paint
    rail = cell.template["rail"]["width"] / 2
    drain = r(source + PITCH)
    second = r(drain + PITCH)
    gates = [r(x + CUT + CUT_TO_GATE) for x in (source, drain)]

    # gates, joined above the PMOS
    for gate in gates:
        paint("poly", gate, r(IN_N_BOTTOM - 0.18), r(gate + GATE), OUT_STRAP[1])
    paint("poly", gates[0], OUT_STRAP[0], r(gates[1] + GATE), OUT_STRAP[1])

    # input contact shifted left so that the drain column keeps its Metal1 spacing
    cut_right = r(gates[0] + GATE / 2 - 0.02)
    paint("poly", r(cut_right - CUT - 0.07), MID_POLY[0], r(gates[0] + GATE), MID_POLY[1])
    paint("pc", r(cut_right - CUT), MID_CUT[0], cut_right, MID_CUT[1])
    pad = (r(cut_right - 0.30), MID_PAD[0], cut_right, MID_PAD[1])
    paint("metal1", *pad)

    # sources to the rails, the drain column between them
    for x in (source, second):
        if x == second or not shared:
            paint("ndc", x, n_cut[0], r(x + CUT), n_cut[1])
            paint("metal1", x, -rail, r(x + CUT), r(n_cut[1] + ENDCAP))
        paint("pdc", x, p_cut[0], r(x + CUT), p_cut[1])
        paint("metal1", x, r(p_cut[0] - ENDCAP), r(x + CUT), cell.height + rail)
    paint("ndc", drain, n_cut[0], r(drain + CUT), n_cut[1])
    paint("pdc", drain, p_cut[0], r(drain + CUT), p_cut[1])
    column = (drain, r(n_cut[0] - ENDCAP), r(drain + CUT), r(p_cut[1] + ENDCAP))
    paint("metal1", *column)
    return {"pad": pad, "column": column, "right": r(second + CUT + CUT_IN_ACTIV)}


def input_inverter(cell, x0, wn, wp):
    """Draw a two-finger inverter with Activ from x0; wn and wp are per finger.

    Returns the pin pad of its input and the drain column of its output.
    """
    if not (0.3 <= wn <= r(IN_N_TOP_MAX - IN_N_BOTTOM)):
        raise ValueError(f"{cell.name}: input NMOS finger width {wn} outside 0.3 to "
                         f"{r(IN_N_TOP_MAX - IN_N_BOTTOM)}")
    if not (0.4 <= wp <= r(IN_P_TOP - P_BOTTOM)):
        raise ValueError(f"{cell.name}: input PMOS finger width {wp} outside 0.4 to "
                         f"{r(IN_P_TOP - P_BOTTOM)}")
    n_top = r(IN_N_BOTTOM + wn)
    p_bottom = r(IN_P_TOP - wp)
    right = r(x0 + 2 * CUT_IN_ACTIV + CUT + 2 * PITCH)
    cell.paint("ndiff", x0, IN_N_BOTTOM, right, n_top)
    cell.paint("pdiff", x0, p_bottom, right, IN_P_TOP)
    n_cut = (r(IN_N_BOTTOM + CUT_IN_ACTIV), r(n_top - CUT_IN_ACTIV))
    p_cut = (r(p_bottom + CUT_IN_ACTIV), r(IN_P_TOP - CUT_IN_ACTIV))
    return inverter_pair(cell, r(x0 + CUT_IN_ACTIV), n_cut, p_cut)


# Metal2 jumpers
# The network strips leave no free Metal1 track across the core, so the nets of the
# reset and set devices that must cross it (s, t, X and Q) run on short Metal2 jumpers.
# Each band is the 0.20 um via1 area that Magic turns into one 0.19 um cut.
N_JUMPER = (0.76, 0.96)
P_JUMPER = (2.51, 2.71)
VIA = 0.20
VIA_METAL1_SIDE = 0.05
VIA_METAL1_END = 0.06
VIA_METAL2_END = 0.05


def landing(cell, x, band):
    """Put a via1 with its Metal1 landing on the contact column whose cut starts at x."""
    centre = r(x + CUT / 2)
    half = VIA / 2
    cell.paint("metal1", r(centre - half - VIA_METAL1_SIDE), r(band[0] - VIA_METAL1_END),
               r(centre + half + VIA_METAL1_SIDE), r(band[1] + VIA_METAL1_END))
    cell.paint("via1", r(centre - half), band[0], r(centre + half), band[1])
    return centre


def jumper(cell, centres, band):
    """Join the via1 landings at the given centres with one Metal2 wire."""
    if len(centres) < 2:
        raise ValueError(f"{cell.name}: a jumper needs two landings, got {len(centres)}")
    reach = VIA / 2 + VIA_METAL2_END
    cell.paint("metal2", r(min(centres) - reach), r(band[0] - 0.005),
               r(max(centres) + reach), r(band[1] + 0.005))


# control stage: the series NMOS fingers and the parallel PMOS of a reset or set,
# optionally glued to the R inverter of a ring stage
CONTROL_N_BOTTOM = 0.48
CONTROL_N_TOP_MAX = 1.44
CONTROL_CONTACT_TOP = 1.30
CONTROL_P_TOP = 3.30
BOTTOM_STRAP = (0.22, 0.35)
OUT_STRAP = (3.43, 3.56)


def control_stage(cell, x0, wn, wp, fingers=1, inverter=None):
    """Draw the control devices with Activ from x0.

    NMOS: series fingers of gate C whose contact columns alternate between VSS and the
    inner node. PMOS: the parallel node, gate C, VDD over the first finger. With inverter
    (wn, wp per finger) a two-finger R inverter follows and shares the last VSS column, so
    with an odd finger count the first column is an inner node. Returns the C pad, the
    landings of the inner nodes (left to right) and of the parallel node, and for the
    inverter its pad, its output column and the right edge.
    """
    if fingers < 1:
        raise ValueError(f"{cell.name}: control stage with {fingers} fingers")
    if not (0.3 <= wn <= r(CONTROL_N_TOP_MAX - CONTROL_N_BOTTOM)):
        raise ValueError(f"{cell.name}: series NMOS finger width {wn} outside 0.3 to "
                         f"{r(CONTROL_N_TOP_MAX - CONTROL_N_BOTTOM)}")
    if not (0.3 <= wp <= 0.6):
        raise ValueError(f"{cell.name}: parallel PMOS width {wp} outside 0.3 to 0.6")
    if inverter is not None:
        wn_in, wp_in = inverter
        if fingers < 2:
            raise ValueError(f"{cell.name}: the R inverter needs a control stage of at least two fingers")
        if not (0.3 <= wn_in <= wn):
            raise ValueError(f"{cell.name}: R inverter NMOS finger width {wn_in} outside 0.3 to {wn}")
        if not (0.4 <= wp_in <= r(CONTROL_P_TOP - P_BOTTOM)):
            raise ValueError(f"{cell.name}: R inverter PMOS finger width {wp_in} outside 0.4 to "
                             f"{r(CONTROL_P_TOP - P_BOTTOM)}")

    paint = cell.paint
    rail = cell.template["rail"]["width"] / 2
    height = cell.height
    columns = fingers + 1 + (2 if inverter else 0)
    cuts = [r(x0 + CUT_IN_ACTIV + k * PITCH) for k in range(columns)]
    gates = [r(x + CUT + CUT_TO_GATE) for x in cuts[:fingers]]
    right = r(cuts[-1] + CUT + CUT_IN_ACTIV)
    n_top = r(CONTROL_N_BOTTOM + wn)
    n_cut = (r(CONTROL_N_BOTTOM + CUT_IN_ACTIV), min(r(n_top - CUT_IN_ACTIV), CONTROL_CONTACT_TOP))
    p_bottom = r(CONTROL_P_TOP - wp)
    p_cut = (r(p_bottom + CUT_IN_ACTIV), r(CONTROL_P_TOP - CUT_IN_ACTIV))

    # NMOS Activ, stepped down to the R inverter width after the last finger
    series_right = r(gates[-1] + GATE + 0.23) if inverter else right
    paint("ndiff", x0, CONTROL_N_BOTTOM, series_right, n_top)
    if inverter:
        in_top = r(CONTROL_N_BOTTOM + wn_in)
        paint("ndiff", x0, CONTROL_N_BOTTOM, right, in_top)

    # PMOS Activ of the parallel device over the first finger
    paint("pdiff", x0, p_bottom, r(cuts[1] + CUT + CUT_IN_ACTIV), CONTROL_P_TOP)

    # gates C, joined below the NMOS when there are several
    p_gate_top = r(CONTROL_P_TOP + 0.18)
    paint("poly", gates[0], BOTTOM_STRAP[0] if fingers > 1 else r(CONTROL_N_BOTTOM - 0.18),
          r(gates[0] + GATE), p_gate_top)
    if fingers > 1:
        for gate in gates[1:]:
            paint("poly", gate, BOTTOM_STRAP[0], r(gate + GATE), r(n_top + 0.18))
        paint("poly", gates[0], BOTTOM_STRAP[0], r(gates[-1] + GATE), BOTTOM_STRAP[1])

    # C contact in the middle row on the first gate
    centre = r(gates[0] + GATE / 2)
    paint("poly", r(centre - 0.15), MID_POLY[0], r(centre + 0.15), MID_POLY[1])
    paint("pc", r(centre - CUT / 2), MID_CUT[0], r(centre + CUT / 2), MID_CUT[1])
    pad = (r(centre - 0.165), MID_PAD[0], r(centre + 0.165), MID_PAD[1])
    paint("metal1", *pad)

    # NMOS contacts: VSS to the rail, the inner nodes to their landings
    lead_inner = inverter is not None and fingers % 2 == 1
    inner_columns = [k for k in range(fingers + 1) if (k % 2 == 0) == lead_inner]
    for k in range(fingers + 1):
        top = n_cut[1]
        if inverter and k == fingers:
            top = min(top, r(in_top - CUT_IN_ACTIV))
        paint("ndc", cuts[k], n_cut[0], r(cuts[k] + CUT), top)
        bottom = r(n_cut[0] - ENDCAP) if k in inner_columns else -rail
        paint("metal1", cuts[k], bottom, r(cuts[k] + CUT), r(top + ENDCAP))
    inner = [landing(cell, cuts[k], N_JUMPER) for k in inner_columns]

    # PMOS contacts: the parallel node to its landing, VDD to the rail
    paint("pdc", cuts[0], p_cut[0], r(cuts[0] + CUT), p_cut[1])
    paint("metal1", cuts[0], P_JUMPER[0], r(cuts[0] + CUT), r(p_cut[1] + ENDCAP))
    parallel = landing(cell, cuts[0], P_JUMPER)
    paint("pdc", cuts[1], p_cut[0], r(cuts[1] + CUT), p_cut[1])
    paint("metal1", cuts[1], r(p_cut[0] - ENDCAP), r(cuts[1] + CUT), height + rail)

    result = {"pad": pad, "inner": inner, "parallel": parallel, "right": right}
    if not inverter:
        return result

    # R inverter on the last three columns, its first source shared with the last VSS column
    source = cuts[fingers]
    in_p_bottom = r(CONTROL_P_TOP - wp_in)
    paint("pdiff", r(source - CUT_IN_ACTIV), in_p_bottom, right, CONTROL_P_TOP)
    in_n_cut = (n_cut[0], r(in_top - CUT_IN_ACTIV))
    in_p_cut = (r(in_p_bottom + CUT_IN_ACTIV), p_cut[1])
    pair = inverter_pair(cell, source, in_n_cut, in_p_cut, shared=True)
    result.update({"in_pad": pair["pad"], "column": pair["column"]})
    return result


# output stage of the ring stages
# Past these edges the first source contact comes within the Metal1 space (M1.b) of the X
# lanes that pass over it.
OUT_STAGE_N_TOP_MAX = 1.06
OUT_STAGE_P_BOTTOM_MIN = 2.40


def output_stage(cell, core, wn, wp, fingers=2, rail_source=True):
    """Draw the output inverter after the network of core, with its X and Q wiring.

    The contact columns alternate source and drain from a source, and every drain joins
    the Q line in the middle row, which the sources leave free. The NMOS sources go to
    VSS, or with rail_source False get Metal2 landings for the series device of a set.
    Widths are per finger. The lanes start from core's x_column, or from the fifth contact
    column of a core from draw.
    """
    if fingers < 1:
        raise ValueError(f"{cell.name}: output stage with {fingers} fingers")
    if not (0.3 <= wn <= r(OUT_STAGE_N_TOP_MAX - OUT_N_BOTTOM)):
        raise ValueError(f"{cell.name}: output NMOS finger width {wn} outside 0.3 to "
                         f"{r(OUT_STAGE_N_TOP_MAX - OUT_N_BOTTOM)}")
    if not (0.4 <= wp <= r(OUT_P_TOP - OUT_STAGE_P_BOTTOM_MIN)):
        raise ValueError(f"{cell.name}: output PMOS finger width {wp} outside 0.4 to "
                         f"{r(OUT_P_TOP - OUT_STAGE_P_BOTTOM_MIN)}")
    paint = cell.paint
    rail = cell.template["rail"]["width"] / 2
    height = cell.height
    left = r(core["right"] + ACTIV_SPACE)
    gates = [r(left + CUT_IN_ACTIV + CUT + CUT_TO_GATE)]

    # X contacts left of the first gate let the first drain come close to it
    cut_right = r(gates[0] + GATE / 2 - 0.02)
    columns = [r(left + CUT_IN_ACTIV), r(cut_right + ENDCAP + 0.18)]
    while len(gates) < fingers:
        gates.append(r(columns[-1] + CUT + CUT_TO_GATE))
        columns.append(r(gates[-1] + GATE + CUT_TO_GATE))
    sources, drains = columns[0::2], columns[1::2]
    right = r(columns[-1] + CUT + CUT_IN_ACTIV)
    n_top = r(OUT_N_BOTTOM + wn)
    p_bottom = r(OUT_P_TOP - wp)
    paint("ndiff", left, OUT_N_BOTTOM, right, n_top)
    paint("pdiff", left, p_bottom, right, OUT_P_TOP)

    # X gates, joined above the PMOS
    for x in gates:
        paint("poly", x, r(OUT_N_BOTTOM - 0.18), r(x + GATE), OUT_STRAP[1])
    paint("poly", gates[0], OUT_STRAP[0], r(gates[-1] + GATE), OUT_STRAP[1])

    # X lanes from the network to contacts below and above the Q line
    x4 = core.get("x_column", core["cuts"][4])
    for pad, lane in ((X_PAD_LOW, N_LANE), (X_PAD_HIGH, P_LANE)):
        paint("poly", r(cut_right - CUT - 0.07), pad[0], r(gates[0] + GATE), pad[1])
        paint("pc", r(cut_right - CUT), lane[0], cut_right, lane[1])
        paint("metal1", x4, lane[0], r(cut_right + ENDCAP), lane[1])

    # sources
    n_cut = (r(OUT_N_BOTTOM + CUT_IN_ACTIV), r(n_top - CUT_IN_ACTIV))
    p_cut = (r(p_bottom + CUT_IN_ACTIV), r(OUT_P_TOP - CUT_IN_ACTIV))
    landings = []
    for x in sources:
        paint("ndc", x, n_cut[0], r(x + CUT), n_cut[1])
        if rail_source:
            paint("metal1", x, -rail, r(x + CUT), r(n_cut[1] + ENDCAP))
        else:
            paint("metal1", x, r(n_cut[0] - ENDCAP), r(x + CUT), r(n_cut[1] + ENDCAP))
            landings.append(landing(cell, x, N_JUMPER))
        paint("pdc", x, p_cut[0], r(x + CUT), p_cut[1])
        paint("metal1", x, r(p_cut[0] - ENDCAP), r(x + CUT), height + rail)

    # drain columns and the Q line through them to the Q gate contact
    for x in drains:
        paint("ndc", x, n_cut[0], r(x + CUT), n_cut[1])
        paint("pdc", x, p_cut[0], r(x + CUT), p_cut[1])
        paint("metal1", x, r(n_cut[0] - ENDCAP), r(x + CUT), r(p_cut[1] + ENDCAP))
    q_column = (drains[0], r(n_cut[0] - ENDCAP), r(drains[0] + CUT), r(p_cut[1] + ENDCAP))
    q_pad = core["pads"]["Q"]
    paint("metal1", q_pad[0], MID_LINE[0], r(drains[-1] + CUT), MID_LINE[1])
    return {"q_column": q_column, "sources": landings, "right": right}


# three-input network
# Both networks share the gate order C, B, A, A, B, C, Q over the diffusion nodes
#   NMOS  VSS a2 a1 X q1 X q1 VSS      PMOS  VDD b2 b1 X r1 X r1 VDD
# The chain nodes a1, a2, b1 and b2 carry no contact, so the first three gates sit at the
# poly space. C is strapped below the NMOS, B above the PMOS, and the two A gates by a
# poly bar in the middle row under one contact.
POLY_SPACE = 0.18


def three_input_network(cell, x0, wn, wp):
    """Draw the network of a three-input C-element with its Activ starting at x0.

    Returns the gate pads (A, B, C and Q), the contact columns, the first X column, which
    output_stage starts its X lanes from, and the right Activ edge.
    """
    # The narrowest strips still hold one cut in the columns that stop short of a lane.
    n_min = r(LANE_CONTACT_BOTTOM + CUT + CUT_IN_ACTIV - N_BOTTOM)
    p_min = r(HIGH_CONTACT_BOTTOM + CUT + CUT_IN_ACTIV - P_BOTTOM)
    if not (n_min <= wn <= r(N_TOP_MAX - N_BOTTOM)):
        raise ValueError(f"{cell.name}: network NMOS width {wn} outside {n_min} to "
                         f"{r(N_TOP_MAX - N_BOTTOM)}")
    if not (p_min <= wp <= r(P_TOP_MAX - P_BOTTOM)):
        raise ValueError(f"{cell.name}: network PMOS width {wp} outside {p_min} to "
                         f"{r(P_TOP_MAX - P_BOTTOM)}")

    paint = cell.paint
    n_top = r(N_BOTTOM + wn)
    p_top = r(P_BOTTOM + wp)
    rail = cell.template["rail"]["width"] / 2
    height = cell.height

    # place the chain gates at the poly space and the rest at the contact pitch
    first = r(x0 + CUT_IN_ACTIV)
    gates = [r(first + CUT + CUT_TO_GATE)]
    for _ in range(2):
        gates.append(r(gates[-1] + GATE + POLY_SPACE))
    cuts = [first, r(gates[2] + GATE + CUT_TO_GATE)]
    for k in range(4):
        gates.append(r(cuts[1] + CUT + CUT_TO_GATE + k * PITCH))
        cuts.append(r(cuts[1] + (k + 1) * PITCH))
    right = r(cuts[5] + CUT + CUT_IN_ACTIV)

    # network strips
    paint("ndiff", x0, N_BOTTOM, right, n_top)
    paint("pdiff", x0, P_BOTTOM, right, p_top)

    # gates, with C strapped below the NMOS and B above the PMOS
    strapped_gates(cell, gates, (0, 5), (1, 4))

    # NMOS contacts: VSS X q1 X q1 VSS
    low_bottom = r(N_BOTTOM + CUT_IN_ACTIV)
    low_top = r(LOW_CONTACT_TOP - ENDCAP)
    lane_top = min(r(n_top - CUT_IN_ACTIV), r(N_LANE[1] - ENDCAP))
    nmos = [
        (low_bottom, lane_top, -rail, None),
        (low_bottom, lane_top, None, N_LANE[1]),
        (low_bottom, low_top, LOW_LANE[0], None),
        (LANE_CONTACT_BOTTOM, lane_top, None, N_LANE[1]),
        (low_bottom, low_top, LOW_LANE[0], None),
        (low_bottom, low_top, -rail, None),
    ]
    for x, (bottom, top, metal_bottom, metal_top) in zip(cuts, nmos):
        paint("ndc", x, bottom, r(x + CUT), top)
        paint("metal1", x, r(bottom - ENDCAP) if metal_bottom is None else metal_bottom,
              r(x + CUT), r(top + ENDCAP) if metal_top is None else metal_top)

    # PMOS contacts: VDD X r1 X r1 VDD
    p_cut_bottom = r(P_BOTTOM + CUT_IN_ACTIV)
    p_cut_top = r(p_top - CUT_IN_ACTIV)
    pmos = [
        (p_cut_bottom, p_cut_top, None, height + rail),
        (p_cut_bottom, p_cut_top, P_LANE[0], None),
        (HIGH_CONTACT_BOTTOM, p_cut_top, None, UP_LANE[1]),
        (p_cut_bottom, min(p_cut_top, LANE_CONTACT_TOP), P_LANE[0], None),
        (HIGH_CONTACT_BOTTOM, p_cut_top, None, UP_LANE[1]),
        (HIGH_CONTACT_BOTTOM, p_cut_top, None, height + rail),
    ]
    for x, (bottom, top, metal_bottom, metal_top) in zip(cuts, pmos):
        paint("pdc", x, bottom, r(x + CUT), top)
        paint("metal1", x, r(bottom - ENDCAP) if metal_bottom is None else metal_bottom,
              r(x + CUT), r(top + ENDCAP) if metal_top is None else metal_top)

    # X beside the gap, q1 and r1 beside the rails
    lanes = {
        "X": [(cuts[1], N_LANE[0], r(cuts[3] + CUT), N_LANE[1]),
              (cuts[1], P_LANE[0], r(cuts[3] + CUT), P_LANE[1])],
        "q1": [(cuts[2], LOW_LANE[0], r(cuts[4] + CUT), LOW_LANE[1])],
        "r1": [(cuts[2], UP_LANE[0], r(cuts[4] + CUT), UP_LANE[1])],
    }
    for net, pieces in lanes.items():
        for lane in pieces:
            paint("metal1", *lane)
        cell.label(net, *pieces[0])

    # gate contacts in the middle row
    # The C contact sits left of the first gate, because the second gate is only the poly
    # space away and a centred pad would come too close to it.
    pads = {}
    a_centre = r(cuts[1] + CUT / 2)
    paint("poly", gates[2], MID_POLY[0], r(gates[3] + GATE), MID_POLY[1])
    c_right = r(gates[0] + GATE)
    paint("poly", r(c_right - 0.30), MID_POLY[0], c_right, MID_POLY[1])
    centres = {"C": r(c_right - 0.15), "A": a_centre,
               "B": r(gates[4] + GATE / 2), "Q": r(gates[6] + GATE / 2)}
    for name, centre in centres.items():
        if name in ("B", "Q"):
            paint("poly", r(centre - 0.15), MID_POLY[0], r(centre + 0.15), MID_POLY[1])
        paint("pc", r(centre - CUT / 2), MID_CUT[0], r(centre + CUT / 2), MID_CUT[1])
        pads[name] = (r(centre - 0.165), MID_PAD[0], r(centre + 0.165), MID_PAD[1])
        paint("metal1", *pads[name])

    return {"pads": pads, "cuts": cuts, "gates": gates, "x_column": cuts[1], "right": right}
