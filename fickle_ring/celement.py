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


def width(wn, wp, wn_out, wp_out):
    """Width of the core from its left Activ edge to its right Activ edge."""
    return r(2 * CUT_IN_ACTIV + CUT + 5 * PITCH + ACTIV_SPACE + 0.95)


def draw(cell, x0, wn, wp, wn_out, wp_out):
    """Draw the core with its network Activ starting at x0; returns the places that pins use."""
    if not (0.35 <= wn <= r(N_TOP_MAX - N_BOTTOM)):
        raise ValueError(f"{cell.name}: network NMOS width {wn} outside 0.35 to {r(N_TOP_MAX - N_BOTTOM)}")
    if not (0.5 <= wp <= r(P_TOP_MAX - P_BOTTOM)):
        raise ValueError(f"{cell.name}: network PMOS width {wp} outside 0.5 to {r(P_TOP_MAX - P_BOTTOM)}")
    if not (0.3 <= wn_out <= r(OUT_N_TOP_MAX - OUT_N_BOTTOM)):
        raise ValueError(f"{cell.name}: output NMOS width {wn_out} outside 0.3 to "
                         f"{r(OUT_N_TOP_MAX - OUT_N_BOTTOM)}")
    if not (0.4 <= wp_out <= r(OUT_P_TOP - OUT_P_BOTTOM_MIN)):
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
    for k, gate in enumerate(gates):
        bottom = B_STRAP[0] if k in (0, 4) else SHORT_GATE_BOTTOM
        top = A_STRAP[1] if k in (1, 3) else SHORT_GATE_TOP
        paint("poly", gate, bottom, r(gate + GATE), top)
    paint("poly", gates[0], B_STRAP[0], r(gates[4] + GATE), B_STRAP[1])
    paint("poly", gates[1], A_STRAP[0], r(gates[3] + GATE), A_STRAP[1])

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
    for x, (bottom, top, metal_bottom, metal_top) in zip(cuts, nmos):
        paint("ndc", x, bottom, r(x + CUT), top)
        paint("metal1", x, r(bottom - ENDCAP) if metal_bottom is None else metal_bottom,
              r(x + CUT), r(top + ENDCAP) if metal_top is None else metal_top)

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
    paint("metal1", cuts[0], N_LANE[0], r(cuts[3] + CUT), N_LANE[1])
    paint("metal1", cuts[0], P_LANE[0], r(cuts[3] + CUT), P_LANE[1])
    paint("metal1", cuts[2], LOW_LANE[0], r(cuts[5] + CUT), LOW_LANE[1])
    paint("metal1", cuts[2], UP_LANE[0], r(cuts[5] + CUT), UP_LANE[1])

    # gate contacts in the middle row: B on the first gate, A on the second, Q on the third
    pads = {}
    for name, gate in (("B", gates[0]), ("A", gates[1]), ("Q", gates[2])):
        centre = r(gate + GATE / 2)
        paint("poly", r(centre - 0.15), MID_POLY[0], r(centre + 0.15), MID_POLY[1])
        paint("pc", r(centre - CUT / 2), MID_CUT[0], r(centre + CUT / 2), MID_CUT[1])
        pads[name] = (r(centre - 0.165), MID_PAD[0], r(centre + 0.165), MID_PAD[1])
    for name in ("B", "A"):
        paint("metal1", *pads[name])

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

    return {"pads": pads, "q_column": q_column, "right": out_right, "gates": gates, "cuts": cuts}


# input inverter of the ring stages, R to its inverse
IN_N_BOTTOM = 0.48
IN_P_TOP = 3.30


def input_inverter(cell, x0, wn, wp):
    """Draw an inverter with Activ from x0 whose gate contact sits left of the gate.

    Returns the pin pad of its input and the drain column of its output.
    """
    if not (0.3 <= wn <= r(N_TOP_MAX - IN_N_BOTTOM)):
        raise ValueError(f"{cell.name}: input NMOS width {wn} outside 0.3 to {r(N_TOP_MAX - IN_N_BOTTOM)}")
    if not (0.4 <= wp <= r(IN_P_TOP - P_BOTTOM)):
        raise ValueError(f"{cell.name}: input PMOS width {wp} outside 0.4 to {r(IN_P_TOP - P_BOTTOM)}")
    paint = cell.paint
    rail = cell.template["rail"]["width"] / 2
    source = r(x0 + CUT_IN_ACTIV)
    gate = r(source + CUT + CUT_TO_GATE)
    drain = r(gate + GATE + CUT_TO_GATE)
    right = r(drain + CUT + CUT_IN_ACTIV)
    n_top = r(IN_N_BOTTOM + wn)
    p_bottom = r(IN_P_TOP - wp)

    paint("ndiff", x0, IN_N_BOTTOM, right, n_top)
    paint("pdiff", x0, p_bottom, right, IN_P_TOP)
    paint("poly", gate, r(IN_N_BOTTOM - 0.18), r(gate + GATE), r(IN_P_TOP + 0.18))

    # gate contact shifted left so that the drain column keeps its Metal1 spacing
    cut_right = r(gate + GATE / 2 - 0.02)
    paint("poly", r(cut_right - CUT - 0.07), MID_POLY[0], r(gate + GATE), MID_POLY[1])
    paint("pc", r(cut_right - CUT), MID_CUT[0], cut_right, MID_CUT[1])
    pad = (r(cut_right - 0.30), MID_PAD[0], cut_right, MID_PAD[1])
    paint("metal1", *pad)

    # sources to the rails, drains joined by one column
    n_cut = (r(IN_N_BOTTOM + CUT_IN_ACTIV), r(n_top - CUT_IN_ACTIV))
    p_cut = (r(p_bottom + CUT_IN_ACTIV), r(IN_P_TOP - CUT_IN_ACTIV))
    for x in (source, drain):
        paint("ndc", x, *n_cut[:1], r(x + CUT), n_cut[1])
        paint("pdc", x, p_cut[0], r(x + CUT), p_cut[1])
    paint("metal1", source, -rail, r(source + CUT), r(n_cut[1] + ENDCAP))
    paint("metal1", source, r(p_cut[0] - ENDCAP), r(source + CUT), cell.height + rail)
    column = (drain, r(n_cut[0] - ENDCAP), r(drain + CUT), r(p_cut[1] + ENDCAP))
    paint("metal1", *column)
    return {"pad": pad, "column": column, "right": right}
