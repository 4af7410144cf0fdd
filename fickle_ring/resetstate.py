"""Reset state of the custom ring in fr_trng."""

from fickle_ring.netcompare import NetlistError, read

STAGES = 16
SETTLE_NS = 5
RESET_NS = 10
RUN_NS = 20
MIN_TOGGLES = 20

# every input of fr_trng, as its level in reset and after release
# The reference ring stays in reset for the whole run, because the kit's models carry zero
# delays and a free reference ring would be a zero-delay loop.
DRIVE = {
    "ring_reset_b": (0, 1),
    "ref_reset_b": (0, 0),
    "fifo_reset_b": (0, 1),
    "in_req": (0, 0),
    "in_data": (0, 0),
    "out_ack": (0, 0),
}


class ResetStateError(RuntimeError):
    pass


def input_ports(netlist, module="fr_trng"):
    """The input ports of the module in a structural netlist, read through Yosys, a bus by its name."""
    try:
        design = read(netlist)
    except NetlistError as error:
        raise ResetStateError(str(error)) from None
    if design.module != module:
        raise ResetStateError(f"{netlist}: the module is {design.module}, not {module}")
    return sorted({port.split("[")[0] for port, direction in design.ports.items() if direction == "input"})


def drive_faults(inputs, drive=DRIVE):
    """Reasons why the drive table and the block's inputs disagree."""
    faults = [f"input {port} is not in the drive table and would float"
              for port in inputs if port not in drive]
    faults += [f"the drive table names {port}, which is no input of the block"
               for port in drive if port not in inputs]
    return faults


def expected(stage):
    """Level of a stage in reset: 1100 repeated from stage 0."""
    return "1" if stage % 4 in (0, 1) else "0"


def stage_values(text, stages=STAGES):
    """Levels by stage from the ring's value as a bit string, most significant bit first."""
    text = str(text).lower()
    if len(text) != stages:
        raise ResetStateError(f"the ring has {len(text)} bits, not {stages}")
    return text[::-1]


def reset_faults(values):
    """Stages that are not at their reset level."""
    return [f"ring[{stage}] = {value} (expected {expected(stage)})"
            for stage, value in enumerate(values) if value != expected(stage)]


def toggle_faults(counts, minimum=MIN_TOGGLES):
    """Stages that toggled fewer than minimum times."""
    return [f"ring[{stage}] made {count} of the {minimum} toggles needed"
            for stage, count in enumerate(counts) if count < minimum]


class Watch:
    """Toggle counts and the first unknown level of each ring stage."""

    def __init__(self, values, time_ns=0.0):
        self.values = values
        self.toggles = [0] * len(values)
        self.unknown = {}
        self.record(values, time_ns)

    def record(self, values, time_ns):
        if len(values) != len(self.values):
            raise ResetStateError(f"the ring has {len(values)} stages, not {len(self.values)}")
        for stage, (before, after) in enumerate(zip(self.values, values)):
            if before in "01" and after in "01" and before != after:
                self.toggles[stage] += 1
            if after not in "01":
                self.unknown.setdefault(stage, (after, time_ns))
        self.values = values

    def faults(self, minimum=MIN_TOGGLES):
        faults = [f"ring[{stage}] = {value} at {time_ns:.3f} ns"
                  for stage, (value, time_ns) in sorted(self.unknown.items())]
        return faults + toggle_faults(self.toggles, minimum)
