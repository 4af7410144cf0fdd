# fr_strsr_1 layout
from fickle_ring import celement
from fickle_ring.layout import Cell

SITES = 18
PINS = {"F": "input", "R": "input", "RESET_B": "input", "Q": "output"}

# transistor widths in um, per finger for the reset NMOS, the R inverter and the output
# inverter
# Totals: reset 1.92 in two fingers / 0.30, R inverter 1.52 / 2.28 in two fingers, network
# 0.73 / 1.01, output inverter 1.92 / 3.46 in four fingers. An output finger is limited to
# 0.58 / 0.90 um by the Metal1 space to the X lanes.
RESET_FINGERS = 2
RESET_N = 0.96
RESET_P = 0.3
INPUT_N = 0.76
INPUT_P = 1.14
NETWORK_N = 0.73
NETWORK_P = 1.01
OUTPUT_FINGERS = 4
OUTPUT_N = 0.48
OUTPUT_P = 0.865


def build(template):
    cell = Cell("fr_strsr_1", template, SITES)
    cell.template_rows()

    # reset devices with the R inverter, the network, then the output inverter
    control = celement.control_stage(cell, 0.12, RESET_N, RESET_P, fingers=RESET_FINGERS,
                                     inverter=(INPUT_N, INPUT_P))
    core = celement.draw(cell, round(control["right"] + celement.ACTIV_SPACE, 3),
                         NETWORK_N, NETWORK_P, 0, 0, reset=True, output=False)
    output = celement.output_stage(cell, core, OUTPUT_N, OUTPUT_P, fingers=OUTPUT_FINGERS)

    # inverted R to the B gates
    column = control["column"]
    pad = core["pads"]["B"]
    cell.paint("metal1", column[0], celement.MID_LINE[0], pad[2], celement.MID_LINE[1])

    # jumpers for s and X
    celement.jumper(cell, [*control["inner"], core["s"]], celement.N_JUMPER)
    x = celement.landing(cell, core["cuts"][4], celement.P_JUMPER)
    celement.jumper(cell, [control["parallel"], x], celement.P_JUMPER)

    # ports in schematic order
    cell.pin("F", "input", *core["pads"]["A"])
    cell.pin("R", "input", *control["in_pad"])
    cell.pin("RESET_B", "input", *control["pad"])
    cell.pin("Q", "output", *output["q_column"])
    cell.supply_pins()
    return cell
