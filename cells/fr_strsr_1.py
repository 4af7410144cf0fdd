# fr_strsr_1 layout
from fickle_ring import celement
from fickle_ring.layout import Cell

SITES = 14
PINS = {"F": "input", "R": "input", "RESET_B": "input", "Q": "output"}

# transistor widths in um, the two-finger devices per finger
# Sizes from the ring sizing study, as in fr_strs_1 except that the control stage limits
# the R inverter PMOS to 1.0 um and the output NMOS keeps the ratio of the old sizes.
RESET_N = 0.96
RESET_P = 0.3
INPUT_N = 0.96
INPUT_P = 1.0
NETWORK_N = 0.62
NETWORK_P = 0.86
OUTPUT_N = 0.51
OUTPUT_P = 0.90


def build(template):
    cell = Cell("fr_strsr_1", template, SITES)
    cell.template_rows()

    # reset devices with the R inverter, the network, then the output inverter
    control = celement.control_stage(cell, 0.12, RESET_N, RESET_P, fingers=2,
                                     inverter=(INPUT_N, INPUT_P))
    core = celement.draw(cell, round(control["right"] + celement.ACTIV_SPACE, 3),
                         NETWORK_N, NETWORK_P, 0, 0, reset=True, output=False)
    output = celement.output_stage(cell, core, OUTPUT_N, OUTPUT_P)

    # inverted R to the B gates
    column = control["column"]
    pad = core["pads"]["B"]
    cell.paint("metal1", column[0], celement.MID_LINE[0], pad[2], celement.MID_LINE[1])

    # jumpers for s and X
    celement.jumper(cell, [control["inner"], core["s"]], celement.N_JUMPER)
    x = celement.landing(cell, core["cuts"][4], celement.P_JUMPER)
    celement.jumper(cell, [control["parallel"], x], celement.P_JUMPER)

    # ports in schematic order
    cell.pin("F", "input", *core["pads"]["A"])
    cell.pin("R", "input", *control["in_pad"])
    cell.pin("RESET_B", "input", *control["pad"])
    cell.pin("Q", "output", *output["q_column"])
    cell.supply_pins()
    return cell
