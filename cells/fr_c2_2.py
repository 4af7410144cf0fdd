# fr_c2_2 layout
from fickle_ring import celement
from fickle_ring.layout import Cell

SITES = 10
PINS = {"A": "input", "B": "input", "Q": "output"}

# transistor widths in um, per finger for the output inverter
# Totals: network 0.50 / 0.80 as in fr_c2_1, output inverter 1.02 / 1.80 in two fingers. An
# output finger is limited to 0.58 / 0.90 um by the Metal1 space to the X lanes, so the PMOS
# stays just short of twice fr_c2_1's, and the NMOS is set for equal rise and fall times.
NETWORK_N = 0.50
NETWORK_P = 0.80
OUTPUT_FINGERS = 2
OUTPUT_N = 0.51
OUTPUT_P = 0.90


def build(template):
    cell = Cell("fr_c2_2", template, SITES)
    cell.template_rows()

    # network, with the pin B pad stretched towards the left edge, then the output inverter
    core = celement.draw(cell, 0.12, NETWORK_N, NETWORK_P, 0, 0, output=False)
    output = celement.output_stage(cell, core, OUTPUT_N, OUTPUT_P, fingers=OUTPUT_FINGERS)
    x1, y1, x2, y2 = core["pads"]["B"]
    cell.paint("metal1", 0.10, y1, x2, y2)

    # ports in schematic order
    cell.pin("A", "input", *core["pads"]["A"])
    cell.pin("B", "input", 0.10, y1, x2, y2)
    cell.pin("Q", "output", *output["q_column"])
    cell.supply_pins()
    return cell
