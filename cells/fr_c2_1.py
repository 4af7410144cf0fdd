# fr_c2_1 layout
from fickle_ring import celement
from fickle_ring.layout import Cell

SITES = 9
PINS = {"A": "input", "B": "input", "Q": "output"}

# transistor widths in um
NETWORK_N = 0.50
NETWORK_P = 0.80
OUTPUT_N = 0.50
OUTPUT_P = 0.92


def build(template):
    cell = Cell("fr_c2_1", template, SITES)
    cell.template_rows()

    # core, with the pin B pad stretched towards the left edge
    core = celement.draw(cell, 0.12, NETWORK_N, NETWORK_P, OUTPUT_N, OUTPUT_P)
    x1, y1, x2, y2 = core["pads"]["B"]
    cell.paint("metal1", 0.10, y1, x2, y2)

    # ports in schematic order
    cell.pin("A", "input", *core["pads"]["A"])
    cell.pin("B", "input", 0.10, y1, x2, y2)
    cell.pin("Q", "output", *core["q_column"])
    cell.supply_pins()
    return cell
