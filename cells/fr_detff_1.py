# fr_detff_1 layout
from fickle_ring import latch
from fickle_ring.latch import CROSSING_GAP, JOG_CLEAR, NUDGE, VIA_GAP, contact, gate, r
from fickle_ring.layout import Cell

SITES = 22
PINS = {"D": "input", "CLK": "input", "Q": "output"}

# transistor widths in um, NMOS then PMOS
# The PMOS of the clock inverters, latch inverters and mux are 0.60 um, the most that
# leaves the five channel rows between the strips.
CLOCK = (0.42, 0.60)
INPUT_GATE = (0.42, 0.42)
INVERTER = (0.42, 0.60)
FEEDBACK = (0.30, 0.42)
MUX = (0.42, 0.60)
OUTPUT = (0.74, 1.12)

# channel rows
LOCAL_N, CN, MIDDLE, CP, LOCAL_P = range(5)

# the CLK pad over its gate, clear of the contacts on both sides
CLK_GAP = 0.265
CLK_PAD = (0.64, r(latch.ROWS[LOCAL_N] + latch.CUT))


def build(template):
    cell = Cell("fr_detff_1", template, SITES)
    cell.template_rows()

    # output inverter, Q on the cell edge; its rail cuts stay clear of the y lines
    output = latch.Strip(cell, 0.12, [
        contact("Q", n="through", p="through"),
        gate("out", *OUTPUT),
        contact("out_rail", n="rail", p="rail", n_cut_top=0.81, p_cut_bottom=2.79),
    ]).draw(n_top_max=r(latch.N_BOTTOM + OUTPUT[0]), p_bottom_min=r(latch.P_TOP - OUTPUT[1]))

    # both latches and the mux in one strip, D in the middle
    core = latch.Strip(cell, r(output.right + latch.ACTIV_SPACE), [
        contact("y_lo"),
        gate("mux_lo", *MUX, shared=False),
        contact("lo_b", gap=VIA_GAP),
        gate("inv_lo", *INVERTER, gap=VIA_GAP),
        contact("rail_lo", n="rail", p="rail"),
        gate("hold_lo", *FEEDBACK),
        gate("clock_lo", *FEEDBACK, gap=latch.GATE_SPACE, shared=False),
        contact("lo", gap=CROSSING_GAP),
        gate("pass_lo", *INPUT_GATE, gap=CROSSING_GAP, shared=False),
        contact("D", gap=VIA_GAP),
        gate("pass_hi", *INPUT_GATE, gap=VIA_GAP, shared=False),
        contact("hi", gap=CROSSING_GAP),
        gate("clock_hi", *FEEDBACK, gap=CROSSING_GAP, shared=False),
        gate("hold_hi", *FEEDBACK, gap=latch.GATE_SPACE),
        contact("rail_hi", n="rail", p="rail"),
        gate("inv_hi", *INVERTER),
        contact("hi_b", gap=VIA_GAP),
        gate("mux_hi", *MUX, gap=VIA_GAP, shared=False),
        contact("y_hi", gap=VIA_GAP),
    ]).draw()

    # clock inverters, cn = !CLK then cp = !cn
    clock = latch.Strip(cell, r(core.right + latch.ACTIV_SPACE), [
        contact("cn"),
        gate("inv_cn", *CLOCK, gap=CLK_GAP),
        contact("rail_clock", gap=CLK_GAP, n="rail", p="rail", p_cut_bottom=2.79),
        gate("inv_cp", *CLOCK),
        contact("cp", gap=0.245, n="through", p="through"),
    ]).draw()

    # y to the output gate, its riser nudged off the Q column
    riser = r(output["out"]["centre"] + NUDGE)
    latch.riser(cell, riser, LOCAL_N, LOCAL_P)
    latch.pad(cell, riser, MIDDLE, metal=False)
    for row in (LOCAL_N, LOCAL_P):
        latch.line(cell, row, r(riser - latch.CUT / 2), r(core["y_lo"]["centre"] + latch.PAD_METAL / 2))

    # lo latch and its mux gate
    mux_lo = core["mux_lo"]
    cn_end = r(mux_lo["centre"] - JOG_CLEAR)
    latch.lone_crossing(cell, mux_lo, CN, CP, jog_at=cn_end)
    latch.poly_via(cell, core["lo_b"]["centre"], (LOCAL_N, MIDDLE, LOCAL_P))
    latch.gate_pads(cell, core["inv_lo"], (LOCAL_N, LOCAL_P))
    latch.gate_pads(cell, core["hold_lo"], (MIDDLE,), offset=-NUDGE)
    latch.span(cell, MIDDLE, core["lo_b"]["centre"], r(core["hold_lo"]["centre"] - NUDGE))
    clock_lo = core["clock_lo"]
    latch.crossing(cell, clock_lo, core["pass_lo"], CN, CP,
                   jog_at=r(clock_lo["centre"] + NUDGE + JOG_CLEAR), near_offset=NUDGE)
    for row in (LOCAL_N, LOCAL_P):
        latch.span(cell, row, core["inv_lo"]["centre"], core["lo"]["centre"])

    # D across the channel
    latch.poly_via(cell, core["D"]["centre"], (LOCAL_N, LOCAL_P))

    # hi latch and its mux gate
    pass_hi = core["pass_hi"]
    latch.crossing(cell, pass_hi, core["clock_hi"], CN, CP, jog_at=r(pass_hi["centre"] + JOG_CLEAR),
                   far_offset=-NUDGE)
    for row in (LOCAL_N, LOCAL_P):
        latch.span(cell, row, core["hi"]["centre"], core["inv_hi"]["centre"])
    latch.gate_pads(cell, core["hold_hi"], (MIDDLE,), offset=NUDGE)
    latch.span(cell, MIDDLE, r(core["hold_hi"]["centre"] + NUDGE), core["hi_b"]["centre"])
    latch.gate_pads(cell, core["inv_hi"], (LOCAL_N, LOCAL_P))
    latch.poly_via(cell, core["hi_b"]["centre"], (LOCAL_N, MIDDLE, LOCAL_P))
    latch.split_gate(cell, core["mux_hi"], CN, CP)
    latch.poly_via(cell, core["y_hi"]["centre"], (LOCAL_N, LOCAL_P))

    # the two ends of y, joined over the strip
    latch.jumper(cell, [core["y_lo"]["centre"], core["y_hi"]["centre"]])

    # clock inverters and the clock lines
    latch.riser(cell, clock["cn"]["centre"], LOCAL_N, CN)
    latch.gate_pads(cell, clock["inv_cp"], (CN, LOCAL_P))
    latch.span(cell, LOCAL_P, clock["cn"]["centre"], clock["inv_cp"]["centre"])
    latch.pad(cell, clock["inv_cn"]["centre"], LOCAL_N)
    latch.span(cell, CN, cn_end, clock["inv_cp"]["centre"])
    latch.span(cell, CP, mux_lo["centre"], clock["cp"]["centre"])

    # pins in schematic order
    clk = clock["inv_cn"]["centre"]
    clk_pad = (r(clk - latch.PAD / 2), CLK_PAD[0], r(clk + latch.PAD / 2), CLK_PAD[1])
    cell.paint("metal1", *clk_pad)
    d = core["D"]["x"]
    cell.pin("D", "input", d, latch.ROWS[LOCAL_P], r(d + latch.CUT), 3.0)
    cell.pin("CLK", "input", *clk_pad)
    q = output["Q"]["x"]
    cell.pin("Q", "output", q, 1.0, r(q + latch.CUT), 2.6)
    cell.supply_pins()
    return cell
