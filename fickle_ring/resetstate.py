"""Reset state of the custom ring in fr_trng."""

import itertools
import math

from fickle_ring.netcompare import NetlistError, read

STAGES = 16
SETTLE_NS = 5
RESET_NS = 10
RUN_NS = 20
MIN_TOGGLES = 20
STALL_NS = 2
MIN_RESTART = 2

# every input of fr_trng, as its level in reset and after release
# The reference ring stays in reset for the whole run, because the kit's models carry zero
# delays and a free reference ring would be a zero-delay loop.
DRIVE = {
    "ring_reset_b": (0, 1),
    "ref_reset_b": (0, 0),
    "sample_clk": (0, 0),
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


# ring stages, with the level that keeps their set or reset input inactive
RING_CELLS = {"fr_strs_1": {}, "fr_strsr_1": {"RESET_B": 1}, "fr_strss_1": {"SET_B": 1}}


def firing_rule(table=None, cells=RING_CELLS):
    """The (F, R, Q) levels at which a running ring stage changes Q, from the cells' logic."""
    from fickle_ring.logic import Logic, LogicError, load

    try:
        logic = load(table) if table else load()
    except LogicError as error:
        raise ResetStateError(str(error)) from None

    # tabulate each cell with its control held inactive
    rules = {}
    for cell, held in cells.items():
        stage = logic.get(cell)
        if not isinstance(stage, Logic):
            raise ResetStateError(f"{cell} is not a state-holding cell of the logic table")
        if sorted(set(stage.inputs) - set(held)) != ["F", "R"] or not set(held) <= set(stage.inputs):
            raise ResetStateError(f"{cell} has inputs {stage.inputs}, not F and R besides {sorted(held)}")
        rule = set()
        for data, reverse, output in itertools.product((0, 1), repeat=3):
            levels = {"F": data, "R": reverse, **held}
            if stage.next(tuple(levels[pin] for pin in stage.inputs), output) != output:
                rule.add((data, reverse, output))
        rules[cell] = frozenset(rule)

    # every stage of the ring must obey one rule
    if len(set(rules.values())) != 1:
        raise ResetStateError("the ring cells fire at different levels: "
                              + ", ".join(f"{cell} {sorted(rule)}" for cell, rule in rules.items()))
    return next(iter(rules.values()))


def known_levels(start, stages=STAGES):
    """Levels by stage as integers from a string of 0 and 1."""
    text = str(start)
    if len(text) != stages or set(text) - set("01"):
        raise ResetStateError(f"the ring starts at {text!r}, not {stages} levels of 0 or 1")
    return [int(level) for level in text]


def read_events(events, stages=STAGES):
    """Ring changes as (time in ns, stage, level), checked for form and time order."""
    try:
        events = list(events)
    except TypeError:
        raise ResetStateError(f"the ring's changes are {events!r}, not a list") from None
    checked = []
    for number, event in enumerate(events):
        try:
            time_ns, stage, level = event
            time_ns = float(time_ns)
        except (TypeError, ValueError):
            raise ResetStateError(f"change {number} is {event!r}, not (time, stage, level)") from None
        if not math.isfinite(time_ns):
            raise ResetStateError(f"change {number} is at {time_ns} ns")
        if isinstance(stage, bool) or not isinstance(stage, int) or not 0 <= stage < stages:
            raise ResetStateError(f"change {number} names stage {stage!r}, not 0 to {stages - 1}")
        if str(level) not in ("0", "1"):
            raise ResetStateError(f"change {number} sets ring[{stage}] to {level!r}, not 0 or 1")
        if checked and time_ns < checked[-1][0]:
            raise ResetStateError(f"change {number} at {time_ns:.3f} ns comes after one at "
                                  f"{checked[-1][0]:.3f} ns")
        checked.append((time_ns, stage, int(str(level))))
    return checked


def order_faults(start, events, stages=STAGES, rule=None, spread=1):
    """Firings that the ring's logic does not allow, and firing counts more than spread apart.

    start holds the levels at release from stage 0 on, and events every change after it as
    (time in ns, stage, level). Stage i takes F from stage i - 1 and R from stage i + 1.
    A spread of None leaves the counts unjudged.
    """
    rule = firing_rule() if rule is None else rule
    levels = known_levels(start, stages)
    events = read_events(events, stages)
    if not events:
        return ["no stage fired after release"]

    # replay the changes, one time step at a time
    # A change is judged on its neighbours' levels before its time step, so two neighbours
    # that change together cannot both pass.
    faults = {}
    counts = [0] * stages
    for time_ns, step in itertools.groupby(events, key=lambda event: event[0]):
        before = list(levels)
        for _, stage, level in step:
            if level == levels[stage]:
                raise ResetStateError(f"ring[{stage}] changes to {level} at {time_ns:.3f} ns, "
                                      "the level it already holds")
            previous, following = (stage - 1) % stages, (stage + 1) % stages
            data, reverse, output = before[previous], before[following], levels[stage]
            if (data, reverse, output) not in rule:
                ahead = f"ahead of ring[{previous}]"
                early = f"before ring[{following}] had followed it"
                reason = (ahead if (1 - data, reverse, output) in rule else
                          early if (data, 1 - reverse, output) in rule else
                          f"{ahead} and {early}" if (1 - data, 1 - reverse, output) in rule else
                          "against its own logic")
                faults.setdefault(stage, f"ring[{stage}] fired at {time_ns:.3f} ns {reason}")
            levels[stage] = level
            counts[stage] += 1

    # compare the busiest and the idlest stage
    faults = list(faults.values())
    busiest = max(range(stages), key=counts.__getitem__)
    idlest = min(range(stages), key=counts.__getitem__)
    if spread is not None and counts[busiest] - counts[idlest] > spread:
        faults.append(f"ring[{busiest}] fired {counts[busiest]} times and ring[{idlest}] "
                      f"{counts[idlest]} times, more than {spread} apart")
    return faults


def restart_faults(fired, held, minimum=MIN_RESTART, stages=STAGES):
    """Stages that fired fewer than minimum times in the STALL_NS after ring[held] was let go."""
    if len(fired) != stages:
        raise ResetStateError(f"firing counts for {len(fired)} stages, not {stages}")
    idle = [f"ring[{stage}]" for stage, count in enumerate(fired) if count < minimum]
    if not idle:
        return []
    names = "every stage" if len(idle) == stages else ", ".join(idle)
    return [f"{names} fired fewer than {minimum} times in the {STALL_NS} ns after ring[{held}] was let go"]


class Watch:
    """Toggle counts, changes and the first unknown level of each ring stage."""

    def __init__(self, values, time_ns=0.0):
        self.start = values
        self.values = values
        self.toggles = [0] * len(values)
        self.changes = []
        self.unknown = {}
        self.record(values, time_ns)

    def record(self, values, time_ns):
        if len(values) != len(self.values):
            raise ResetStateError(f"the ring has {len(values)} stages, not {len(self.values)}")
        for stage, (before, after) in enumerate(zip(self.values, values)):
            if before in "01" and after in "01" and before != after:
                self.toggles[stage] += 1
                self.changes.append((time_ns, stage, after))
            if after not in "01":
                self.unknown.setdefault(stage, (after, time_ns))
        self.values = values

    def unknown_faults(self):
        return [f"ring[{stage}] = {value} at {time_ns:.3f} ns"
                for stage, (value, time_ns) in sorted(self.unknown.items())]

    def faults(self, minimum=MIN_TOGGLES):
        return self.unknown_faults() + toggle_faults(self.toggles, minimum)

    def order_faults(self, rule=None, spread=1):
        if self.unknown:
            return ["stage order not judged, because a stage was unknown"]
        return order_faults(self.start, self.changes, len(self.start), rule, spread)
