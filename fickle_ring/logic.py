"""State-holding cell logic from cells/logic.toml."""

import collections
import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from fickle_ring import ROOT

TABLE = ROOT / "cells" / "logic.toml"


class LogicError(ValueError):
    pass


def compile_expression(text, names, where):
    """Turn a Liberty expression over 'names' into a function of a {name: 0 or 1} dict."""
    import sympy
    from liberty.boolean_functions import parse_boolean_function

    try:
        tree = parse_boolean_function(text)
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise LogicError(f"{where}: cannot read {text!r} ({reason})") from None
    unknown = sorted(symbol.name for symbol in tree.free_symbols if symbol.name not in names)
    if unknown:
        raise LogicError(f"{where}: {', '.join(unknown)} is no input of the cell")
    symbols = sorted(tree.free_symbols, key=lambda symbol: symbol.name)
    return lambda levels: bool(tree.subs({symbol: bool(levels[symbol.name]) for symbol in symbols}))


@dataclass(frozen=True)
class Arc:
    """Output edge (1 rise, 0 fall) made by one input, with the held states that allow it."""

    pin: str
    edge: int
    sense: str
    states: tuple  # (input vector, held Q) before the edge


class Logic:
    def __init__(self, name, entry):
        where = f"{name} in {TABLE.name}"
        for key in ("inputs", "output", "state_node", "rises", "falls"):
            if key not in entry:
                raise LogicError(f"{where}: no '{key}'")
        self.name = name
        self.inputs = list(entry["inputs"])
        self.output = entry["output"]
        self.state_node = entry["state_node"]
        self.rises = compile_expression(entry["rises"], self.inputs, where)
        self.falls = compile_expression(entry["falls"], self.inputs, where)
        self.expressions = {"rises": entry["rises"], "falls": entry["falls"]}
        for vector in self.vectors():
            levels = dict(zip(self.inputs, vector))
            if self.rises(levels) and self.falls(levels):
                raise LogicError(f"{where}: rises and falls are both true at {levels}")

    def vectors(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def levels(self, vector):
        return dict(zip(self.inputs, vector))

    def next(self, vector, held):
        levels = self.levels(vector)
        return 1 if self.rises(levels) else 0 if self.falls(levels) else held

    def states(self):
        """Every (vector, Q) that the cell can hold."""
        found = []
        for vector in self.vectors():
            for held in (0, 1):
                if self.next(vector, held) == held:
                    found.append((vector, held))
        return found

    def flip(self, vector, pin):
        at = self.inputs.index(pin)
        return vector[:at] + (1 - vector[at],) + vector[at + 1:]

    def arcs(self):
        found = []
        for pin, edge in itertools.product(self.inputs, (1, 0)):
            states = tuple(state for state in self.states()
                           if state[1] == 1 - edge and self.next(self.flip(state[0], pin), state[1]) == edge)
            if not states:
                continue
            levels = {self.flip(vector, pin)[self.inputs.index(pin)] for vector, _ in states}
            sense = ("positive_unate" if levels == {edge} else
                     "negative_unate" if levels == {1 - edge} else "non_unate")
            found.append(Arc(pin, edge, sense, states))
        return found

    def quiet(self, pin, edge):
        """Held states in which 'pin' can make the edge (1 rise) while Q stays."""
        at = self.inputs.index(pin)
        return [(vector, held) for vector, held in self.states()
                if vector[at] == 1 - edge and self.next(self.flip(vector, pin), held) == held]

    def path(self, state):
        """Shortest run of vectors, one input moving at a time, from a vector that sets Q to 'state'."""
        starts = [(vector, held) for vector, held in self.states() if self.next(vector, 1 - held) == held]
        previous = {start: None for start in starts}
        queue = collections.deque(starts)
        while queue:
            current = queue.popleft()
            if current == state:
                break
            for pin in self.inputs:
                vector = self.flip(current[0], pin)
                following = (vector, self.next(vector, current[1]))
                if following not in previous:
                    previous[following] = current
                    queue.append(following)
        if state not in previous:
            raise LogicError(f"{self.name}: state {state} cannot be reached")
        steps = []
        while state is not None:
            steps.append(state[0])
            state = previous[state]
        return steps[::-1]

    def output_moves(self, path):
        """Whether Q moves at each step of 'path' after the first vector, which sets it."""
        levels = {self.next(path[0], held) for held in (0, 1)}
        if len(levels) != 1:
            raise LogicError(f"{self.name}: the walk starts at {path[0]}, which does not set Q")
        held, moves = levels.pop(), []
        for vector in path[1:]:
            following = self.next(vector, held)
            moves.append(following != held)
            held = following
        return moves

    def statetable(self):
        """Rows of a Liberty statetable: input levels, then the node's next value."""
        rows = []
        for vector in self.vectors():
            levels = self.levels(vector)
            word = "H" if self.rises(levels) else "L" if self.falls(levels) else "N"
            rows.append(["H" if level else "L" for level in vector] + [word])
        return rows

    def when(self, vector, held):
        terms = [("" if level else "!") + pin for pin, level in zip(self.inputs, vector)]
        return "&".join(terms + [("" if held else "!") + self.output])

    def nodes(self, vector, held):
        """Levels of the output and the inner node in a held state, for a DC operating point."""
        return {self.output: held, self.state_node: 1 - held}

    def controls(self):
        """Inputs that set Q by one level alone, whatever the others and Q hold."""
        found = []
        for pin in self.inputs:
            at = self.inputs.index(pin)
            for level in (0, 1):
                results = {self.next(vector, held) for vector in self.vectors() if vector[at] == level
                           for held in (0, 1)}
                if len(results) == 1:
                    found.append(pin)
                    break
        return found


class Clocked:
    """A cell whose Q takes D at both edges of its clock."""

    def __init__(self, name, entry):
        where = f"{name} in {TABLE.name}"
        for key in ("clock", "data", "output", "latches"):
            if key not in entry:
                raise LogicError(f"{where}: no '{key}'")
        if len(entry["latches"]) != 2:
            raise LogicError(f"{where}: 'latches' needs two nodes, the low and the high latch")
        self.name = name
        self.clock = entry["clock"]
        self.data = entry["data"]
        self.output = entry["output"]
        self.latches = list(entry["latches"])
        self.inputs = [self.clock, self.data]

    def flip(self, vector, pin):
        at = self.inputs.index(pin)
        return vector[:at] + (1 - vector[at],) + vector[at + 1:]

    def states(self):
        """Every (vector, Q): a clocked cell holds any Q at any input levels."""
        return [(vector, held) for vector in itertools.product((0, 1), repeat=2) for held in (0, 1)]

    def when(self, vector, held):
        terms = [("" if level else "!") + pin for pin, level in zip(self.inputs, vector)]
        return "&".join(terms + [("" if held else "!") + self.output])

    def nodes(self, vector, held):
        """Levels of Q and both latches: the open latch follows D, the closed one holds Q."""
        clock, data = vector
        return {self.output: held, self.latches[clock]: data, self.latches[1 - clock]: held}

    def path(self, clock, data, held):
        """Vectors from power-up to CLK = clock, D = data and Q = held, with both latches written."""
        steps = [(clock, held), (1 - clock, held), (clock, held)]
        if data != held:
            steps.append((clock, data))
        return steps

    def output_moves(self, path):
        """Whether Q can move at each step of 'path': at a CLK edge that takes a new D.

        Q is unknown before the first CLK edge, so that edge always counts as a move.
        """
        clock, data = self.inputs.index(self.clock), self.inputs.index(self.data)
        held, moves = None, []
        for before, after in zip(path, path[1:]):
            edge = before[clock] != after[clock]
            moves.append(edge and after[data] != held)
            if edge:
                held = after[data]
        return moves

    def statetable(self):
        """Rows of a Liberty statetable on (CLK, D), edge rows first, then the held levels."""
        rows = [[edge, level, level] for edge in ("R", "F") for level in ("L", "H")]
        return rows + [[level, "-", "N"] for level in ("L", "H")]


def load(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path} not found")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LogicError(f"{path}: {error}") from None
    return {name: (Clocked if "clock" in entry else Logic)(name, entry) for name, entry in table.items()}
