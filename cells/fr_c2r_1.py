# fr_c2r_1 layout
from fickle_ring import celement
from fickle_ring.layout import Cell

SITES = 11
PINS = {"A": "input", "B": "input", "RESET_B": "input", "Q": "output"}

# transistor widths in um; the network and output inverter are those of fr_c2_1
RESET_N = 0.96
RESET_P = 0.3
NETWORK_N = 0.50
NETWORK_P = 0.80
OUTPUT_N = 0.50
OUTPUT_P = 0.92


def build(template):
    cell = Cell("fr_c2r_1", template, SITES)
    cell.template_rows()

    # reset devices, then the core with its VSS node left off the rail
    control = celement.control_stage(cell, 0.12, RESET_N, RESET_P)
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
