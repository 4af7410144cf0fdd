# fr_strss_1 layout
from fickle_ring import celement
from fickle_ring.layout import Cell

SITES = 14
PINS = {"F": "input", "R": "input", "SET_B": "input", "Q": "output"}

# transistor widths in um, the two-finger devices per finger
# The set device slows the pull-down of Q, so the output inverter is wider than in
# fr_strs_1 to keep the F and R delays of the ring stage.
SET_N = 0.96
SET_P = 0.3
INPUT_N = 0.60
INPUT_P = 0.90
NETWORK_N = 0.73
NETWORK_P = 1.01
OUTPUT_N = 0.5
OUTPUT_P = 0.545


def build(template):
    cell = Cell("fr_strss_1", template, SITES)
    cell.template_rows()

    # set devices with the R inverter, the network, then the output inverter
    control = celement.control_stage(cell, 0.12, SET_N, SET_P, fingers=2,
                                     inverter=(INPUT_N, INPUT_P))
    core = celement.draw(cell, round(control["right"] + celement.ACTIV_SPACE, 3),
                         NETWORK_N, NETWORK_P, 0, 0, output=False)
    output = celement.output_stage(cell, core, OUTPUT_N, OUTPUT_P, rail_source=False)

    # inverted R to the B gates
    column = control["column"]
    pad = core["pads"]["B"]
    cell.paint("metal1", column[0], celement.MID_LINE[0], pad[2], celement.MID_LINE[1])

    # jumpers for t and Q
    celement.jumper(cell, [control["inner"], *output["sources"]], celement.N_JUMPER)
    q = celement.landing(cell, output["q_column"][0], celement.P_JUMPER)
    celement.jumper(cell, [control["parallel"], q], celement.P_JUMPER)

    # ports in schematic order
    cell.pin("F", "input", *core["pads"]["A"])
    cell.pin("R", "input", *control["in_pad"])
    cell.pin("SET_B", "input", *control["pad"])
    cell.pin("Q", "output", *output["q_column"])
    cell.supply_pins()
    return cell
