# fr_strs_1 layout
from fickle_ring import celement
from fickle_ring.layout import Cell

SITES = 11
PINS = {"F": "input", "R": "input", "Q": "output"}

# transistor widths in um, sized for ring speed at the slow corner
INPUT_N = 0.60
INPUT_P = 0.90
NETWORK_N = 0.73
NETWORK_P = 1.01
OUTPUT_N = 0.60
OUTPUT_P = 0.92


def build(template):
    cell = Cell("fr_strs_1", template, SITES)
    cell.template_rows()

    # R inverter, then the core with F on the A gates and the inverted R on the B gates
    inverter = celement.input_inverter(cell, 0.12, INPUT_N, INPUT_P)
    core = celement.draw(cell, round(inverter["right"] + celement.ACTIV_SPACE, 3),
                         NETWORK_N, NETWORK_P, OUTPUT_N, OUTPUT_P)
    column = inverter["column"]
    pad = core["pads"]["B"]
    cell.paint("metal1", column[0], celement.MID_LINE[0], pad[2], celement.MID_LINE[1])

    # ports in schematic order
    cell.pin("F", "input", *core["pads"]["A"])
    cell.pin("R", "input", *inverter["pad"])
    cell.pin("Q", "output", *core["q_column"])
    cell.supply_pins()
    return cell
