# fr_strs_1 layout
from fickle_ring import celement
from fickle_ring.layout import Cell

SITES = 12
PINS = {"F": "input", "R": "input", "Q": "output"}

# transistor widths in um, the output inverter per finger
# Sizes from the ring sizing study: the R inverter as wide as one finger allows, because it
# sits in every reverse path, a narrower network, and an output inverter of two fingers. The
# R inverter NMOS and the output fingers stop short of the generator's limits, where their
# contacts come within the Metal1 space of the gate pad and of the X lanes.
INPUT_N = 0.92
INPUT_P = 1.24
NETWORK_N = 0.62
NETWORK_P = 0.86
OUTPUT_N = 0.58
OUTPUT_P = 0.90


def build(template):
    cell = Cell("fr_strs_1", template, SITES)
    cell.template_rows()

    # R inverter, then the core with F on the A gates and the inverted R on the B gates
    inverter = celement.input_inverter(cell, 0.12, INPUT_N, INPUT_P)
    core = celement.draw(cell, round(inverter["right"] + celement.ACTIV_SPACE, 3),
                         NETWORK_N, NETWORK_P, 0, 0, output=False)
    output = celement.output_stage(cell, core, OUTPUT_N, OUTPUT_P)
    column = inverter["column"]
    pad = core["pads"]["B"]
    cell.paint("metal1", column[0], celement.MID_LINE[0], pad[2], celement.MID_LINE[1])

    # ports in schematic order
    cell.pin("F", "input", *core["pads"]["A"])
    cell.pin("R", "input", *inverter["pad"])
    cell.pin("Q", "output", *output["q_column"])
    cell.supply_pins()
    return cell
