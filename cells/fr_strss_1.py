# fr_strss_1 layout
from fickle_ring import celement
from fickle_ring.layout import Cell

SITES = 22
PINS = {"F": "input", "R": "input", "SET_B": "input", "Q": "output"}

# transistor widths in um, per finger for the set NMOS, the R inverter and the output
# stage
# Totals: set 4.60 in five fingers / 0.30, R inverter 1.52 / 2.28 in two fingers, network
# 0.73 / 1.01, output NMOS 2.40 and PMOS 2.625 in five fingers. An output NMOS finger is
# limited to 0.58 um by the Metal1 space to the X lanes.
SET_FINGERS = 5
SET_N = 0.92
SET_P = 0.3
INPUT_N = 0.76
INPUT_P = 1.14
NETWORK_N = 0.73
NETWORK_P = 1.01
OUTPUT_FINGERS = 5
OUTPUT_N = 0.48
OUTPUT_P = 0.525


def build(template):
    cell = Cell("fr_strss_1", template, SITES)
    cell.template_rows()

    # set devices with the R inverter, the network, then the output stage
    control = celement.control_stage(cell, 0.12, SET_N, SET_P, fingers=SET_FINGERS,
                                     inverter=(INPUT_N, INPUT_P))
    core = celement.draw(cell, round(control["right"] + celement.ACTIV_SPACE, 3),
                         NETWORK_N, NETWORK_P, 0, 0, output=False)
    output = celement.output_stage(cell, core, OUTPUT_N, OUTPUT_P, fingers=OUTPUT_FINGERS,
                                   rail_source=False)

    # inverted R to the B gates
    column = control["column"]
    pad = core["pads"]["B"]
    cell.paint("metal1", column[0], celement.MID_LINE[0], pad[2], celement.MID_LINE[1])

    # jumpers for t and Q
    celement.jumper(cell, [*control["inner"], *output["sources"]], celement.N_JUMPER)
    q = celement.landing(cell, output["q_column"][0], celement.P_JUMPER)
    celement.jumper(cell, [control["parallel"], q], celement.P_JUMPER)

    # ports in schematic order
    cell.pin("F", "input", *core["pads"]["A"])
    cell.pin("R", "input", *control["in_pad"])
    cell.pin("SET_B", "input", *control["pad"])
    cell.pin("Q", "output", *output["q_column"])
    cell.supply_pins()
    return cell
