"""Largest droop of the hold bench"""

import os
import re
import sys
from pathlib import Path

DECK = Path(__file__).resolve().parent / "hold.sp"
CASE = re.compile(r"^\s*\.meas\s+tran\s+((?:up|down)_\w+)\s", re.M | re.I)
VALUE = re.compile(r"^\s*((?:up|down)_\w+)\s*=\s*(\S+)", re.M | re.I)


class DroopError(RuntimeError):
    pass


def expected(deck=DECK):
    names = CASE.findall(Path(deck).read_text())
    if not names:
        raise DroopError(f"{deck}: no up_ or down_ measurement")
    return [name.lower() for name in names]


def worst(log_text, names):
    """(largest movement in mV, its measurement name); every name must be printed once as a number."""
    found = {}
    for name, text in VALUE.findall(log_text):
        name = name.lower()
        try:
            value = float(text)
        except ValueError:
            raise DroopError(f"{name} is '{text}', not a number") from None
        if name in found and found[name] != value:
            raise DroopError(f"{name} is printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DroopError(f"no value for {', '.join(missing)}")
    name = max(names, key=lambda key: found[key])
    return found[name], name


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    log = Path(args[0]) if args else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not log.is_file():
            raise DroopError(f"{log} not found")
        droop, name = worst(log.read_text(errors="replace"), expected())
    except DroopError as error:
        print(f"hold_droop: {error}", file=sys.stderr)
        return 1
    print(f"hold_droop: largest movement {name}")
    print(f"droop_mv = {droop:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
