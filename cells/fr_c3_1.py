# fr_c3_1 layout
from fickle_ring import celement
from fickle_ring.layout import Cell

SITES = 10
PINS = {"A": "input", "B": "input", "C": "input", "Q": "output"}

# transistor widths in um
# The network devices are as wide as the strips allow. The output inverter comes from
# output_stage, whose X contacts left of the gate save the 0.105 um that keep the cell at
# ten sites. Its PMOS is limited there to 0.90 um, against 0.92 um in fr_c2_1.
NETWORK_N = 0.73
NETWORK_P = 1.01
OUTPUT_N = 0.50
OUTPUT_P = 0.90


def build(template):
    cell = Cell("fr_c3_1", template, SITES)
    cell.template_rows()

    # network, then a one-finger output inverter
    core = celement.three_input_network(cell, 0.12, NETWORK_N, NETWORK_P)
    output = celement.output_stage(cell, core, OUTPUT_N, OUTPUT_P, fingers=1)

    # ports in schematic order
    cell.pin("A", "input", *core["pads"]["A"])
    cell.pin("B", "input", *core["pads"]["B"])
    cell.pin("C", "input", *core["pads"]["C"])
    cell.pin("Q", "output", *output["q_column"])
    cell.supply_pins()
    return cell
