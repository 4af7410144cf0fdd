# fr_c2s_1 layout
from fickle_ring import celement
from fickle_ring.layout import Cell

SITES = 12
PINS = {"A": "input", "B": "input", "SET_B": "input", "Q": "output"}

# transistor widths in um, per finger for the output stage
# Totals: set 0.96 / 0.30, network 0.50 / 0.80 as in fr_c2_1, output NMOS 1.00 and PMOS 1.04
# in two fingers. The output NMOS and the set NMOS in series fall about as fast as fr_c2_1's
# output NMOS, and the wider PMOS makes up for the load of the set PMOS on Q.
SET_FINGERS = 1
SET_N = 0.96
SET_P = 0.3
NETWORK_N = 0.50
NETWORK_P = 0.80
OUTPUT_FINGERS = 2
OUTPUT_N = 0.50
OUTPUT_P = 0.52


def build(template):
    cell = Cell("fr_c2s_1", template, SITES)
    cell.template_rows()

    # set devices, the network, then the output stage
    control = celement.control_stage(cell, 0.12, SET_N, SET_P, fingers=SET_FINGERS)
    core = celement.draw(cell, round(control["right"] + celement.ACTIV_SPACE, 3),
                         NETWORK_N, NETWORK_P, 0, 0, output=False)
    output = celement.output_stage(cell, core, OUTPUT_N, OUTPUT_P, fingers=OUTPUT_FINGERS,
                                   rail_source=False)

    # jumpers for t and Q
    celement.jumper(cell, [*control["inner"], *output["sources"]], celement.N_JUMPER)
    q = celement.landing(cell, output["q_column"][0], celement.P_JUMPER)
    celement.jumper(cell, [control["parallel"], q], celement.P_JUMPER)

    # ports in schematic order
    cell.pin("A", "input", *core["pads"]["A"])
    cell.pin("B", "input", *core["pads"]["B"])
    cell.pin("SET_B", "input", *control["pad"])
    cell.pin("Q", "output", *output["q_column"])
    cell.supply_pins()
    return cell
