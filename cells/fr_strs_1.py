# fr_strs_1 layout
from fickle_ring import celement
from fickle_ring.layout import Cell

SITES = 14
PINS = {"F": "input", "R": "input", "Q": "output"}

# transistor widths in um, per finger for the R inverter and the output inverter
# Totals: R inverter 1.52 / 2.28 in two fingers, network 0.73 / 1.01, output inverter
# 1.44 / 2.205 in three fingers. An R inverter NMOS finger is limited to 0.92 um by the
# Metal1 space to its input pad, and an output finger to 0.58 / 0.90 um by the Metal1 space
# to the X lanes.
INPUT_N = 0.76
INPUT_P = 1.14
NETWORK_N = 0.73
NETWORK_P = 1.01
OUTPUT_FINGERS = 3
OUTPUT_N = 0.48
OUTPUT_P = 0.735


def build(template):
    cell = Cell("fr_strs_1", template, SITES)
    cell.template_rows()

    # R inverter, then the core with F on the A gates and the inverted R on the B gates
    inverter = celement.input_inverter(cell, 0.12, INPUT_N, INPUT_P)
    core = celement.draw(cell, round(inverter["right"] + celement.ACTIV_SPACE, 3),
                         NETWORK_N, NETWORK_P, 0, 0, output=False)
    output = celement.output_stage(cell, core, OUTPUT_N, OUTPUT_P, fingers=OUTPUT_FINGERS)
    column = inverter["column"]
    pad = core["pads"]["B"]
    cell.paint("metal1", column[0], celement.MID_LINE[0], pad[2], celement.MID_LINE[1])

    # ports in schematic order
    cell.pin("F", "input", *core["pads"]["A"])
    cell.pin("R", "input", *inverter["pad"])
    cell.pin("Q", "output", *output["q_column"])
    cell.supply_pins()
    return cell
