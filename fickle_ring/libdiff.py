"""Compare the tables of two Liberty files of the library."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")

# the arcs check's bounds: a delay or slew within 5 percent or 2 ps, energy within a factor of 1.35
PERCENT = 5.0
PICOSECONDS = 2.0
FACTOR = 1.35
# Rise plus fall energy of an input pin can be a few tenths of a femtojoule, where a ratio
# means nothing, so energies also pass within this floor.
FLOOR_FJ = 0.5


class DiffError(RuntimeError):
    pass


@dataclass(frozen=True)
class Miss:
    key: tuple
    point: int
    before: float
    after: float

    def __str__(self):
        return f"{' '.join(self.key)} point {self.point}: {self.before:.6g} against {self.after:.6g}"


def read(path):
    """Tables of a Liberty file: {(cell, pin, related pin, timing type, table): values}."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise DiffError(f"{path} not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise DiffError(f"{path}: cannot parse it ({str(error).splitlines()[0] if str(error) else error})") from None
    if str(library["time_unit"]).strip('"') != "1ns":
        raise DiffError(f"{path}: time unit is not 1ns")
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            groups = [("timing", group, TIMING) for group in pin.get_groups("timing")]
            groups += [("internal_power", group, POWER) for group in pin.get_groups("internal_power")]
            for kind, group, names in groups:
                related = str(group.get("related_pin") or "").strip('"')
                what = str(group.get("timing_type") or kind).strip('"')
                for name in names:
                    for table in group.get_groups(name):
                        key = (str(cell.args[0]), str(pin.args[0]), related, what, name)
                        if key in found:
                            raise DiffError(f"{path}: two tables {' '.join(key)}")
                        found[key] = [float(value) for value in table.get_array("values").flatten()]
    if not found:
        raise DiffError(f"{path}: no timing or power table")
    return found


def compare(before, after, cells=None, skip_energy=lambda cell, point, size: False):
    """Misses of 'after' against 'before', for every table of the named cells (default: all).

    Delay and slew tables are compared point by point. Energy is compared as each pin's
    rise plus fall energy, as the arcs check does, except where skip_energy says so.
    """
    keys = [key for key in before if cells is None or key[0] in cells]
    if cells is not None:
        lacking = sorted(set(cells) - {key[0] for key in before} | set(cells) - {key[0] for key in after})
        if lacking:
            raise DiffError(f"no tables of {', '.join(lacking)}")
    missing = [key for key in keys if key not in after]
    extra = [key for key in after if (cells is None or key[0] in cells) and key not in before]
    if missing or extra:
        raise DiffError(f"tables differ: {' '.join((missing or extra)[0])} is in one file only")

    misses = []
    for key in keys:
        if key[4] not in TIMING:
            continue
        old, new = before[key], after[key]
        if len(old) != len(new):
            raise DiffError(f"{' '.join(key)}: {len(old)} values against {len(new)}")
        for point, (value, other) in enumerate(zip(old, new)):
            if abs(other - value) > max(PERCENT / 100 * abs(value), PICOSECONDS / 1000):
                misses.append(Miss(key, point, value, other))

    # sum each pin's rise and fall energy
    sums = {}
    for key in keys:
        if key[4] in POWER:
            for which, table in ((0, before), (1, after)):
                values = sums.setdefault(key[:3], [None, None])
                if values[which] is None:
                    values[which] = [0.0] * len(table[key])
                values[which] = [total + value for total, value in zip(values[which], table[key])]
    for key, (old, new) in sums.items():
        for point, (value, other) in enumerate(zip(old, new)):
            if skip_energy(key[0], point, len(old)):
                continue
            low, high = sorted((abs(value), abs(other)))
            if abs(other - value) > FLOOR_FJ / 1000 and (value * other <= 0 or high > FACTOR * low):
                misses.append(Miss(key + ("energy",), point, value, other))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        misses = compare(read(args.before), read(args.after), args.cells or None)
    except DiffError as error:
        print(f"libdiff: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"libdiff: {miss}")
    print(f"libdiff: {len(misses)} values outside {PERCENT:g} percent or {PICOSECONDS:g} ps, "
          f"or a factor of {FACTOR:g} in energy")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
