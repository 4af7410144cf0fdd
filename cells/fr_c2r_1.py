# fr_c2r_1 layout
from fickle_ring import celement
from fickle_ring.layout import Cell

SITES = 12
PINS = {"A": "input", "B": "input", "RESET_B": "input", "Q": "output"}

# transistor widths in um, per finger for the reset NMOS
# Totals: reset 1.92 in two fingers / 0.30, network 0.73 / 0.88, output inverter 0.50 / 0.92
# as in fr_c2_1. The reset NMOS has two fingers and the network NMOS its widest single
# finger, so that the three NMOS in series pull X down nearly as fast as fr_c2_1's pair.
RESET_FINGERS = 2
RESET_N = 0.96
RESET_P = 0.3
NETWORK_N = 0.73
NETWORK_P = 0.88
OUTPUT_N = 0.50
OUTPUT_P = 0.92

# Start the reset devices half the Activ space from the left edge instead of 0.12 um, which
# keeps the cell at 12 sites. Two such edges side by side keep the 0.21 um space, and the
# kit's cells keep at least 0.11 um to their edges.
LEFT = 0.105


def build(template):
    cell = Cell("fr_c2r_1", template, SITES)
    cell.template_rows()

    # reset devices, then the core with its VSS node left off the rail
    control = celement.control_stage(cell, LEFT, RESET_N, RESET_P, fingers=RESET_FINGERS)
    core = celement.draw(cell, round(control["right"] + celement.ACTIV_SPACE, 3),
                         NETWORK_N, NETWORK_P, OUTPUT_N, OUTPUT_P, reset=True)

    # jumpers for s and X over the core
    celement.jumper(cell, [*control["inner"], core["s"]], celement.N_JUMPER)
    x = celement.landing(cell, core["cuts"][4], celement.P_JUMPER)
    celement.jumper(cell, [control["parallel"], x], celement.P_JUMPER)

    # ports in schematic order
    cell.pin("A", "input", *core["pads"]["A"])
    cell.pin("B", "input", *core["pads"]["B"])
    cell.pin("RESET_B", "input", *control["pad"])
    cell.pin("Q", "output", *core["q_column"])
    cell.supply_pins()
    return cell
