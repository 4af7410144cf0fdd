#!/usr/bin/env python3
# Two-input C-element sizing study

import argparse
import concurrent.futures
import datetime
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
KIT = "ihp-sg13g2"
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EXTRACTED = ROOT / "build" / "extracted"
TIMEOUT = 600
WORKERS = 2

CORNERS = {"tt": ("tt", 1.2, 25), "ss": ("ss", 1.08, 125)}
REFERENCE = "fr_c2_1"
CELLS = ("fr_c2_1", "fr_c2_2", "fr_c2s_1", "fr_c2r_1")
CONTROLS = {"fr_c2s_1": "SET_B", "fr_c2r_1": "RESET_B"}

# delay point of the comparison: the second point of the kit's grid
SLEW = 96.6e-12
RAMP = SLEW / 0.6
LOAD = 23.4e-15
STEP = 3e-9
DELAY_LIMIT = 0.05

# balance bench loads and bounds, as in benches/balance.sp
BALANCE_LOADS = (5e-15, 20e-15, 50e-15)
BALANCE_BOUNDS = (0.9, 1.1)
BALANCE_CELLS = ("fr_c2_1", "fr_c2_2")
BALANCE_STOP = 22e-9

# Input levels at each step. The side input moves a step before the input of the arc, so
# Q is held at the other level when the measured edge comes.
SEQUENCE = [(0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (1, 0), (1, 1), (0, 1), (0, 0)]
ARCS = {2: ("A", "rise"), 4: ("A", "fall"), 6: ("B", "rise"), 8: ("B", "fall")}


class StudyError(RuntimeError):
    pass


def say(message):
    print(message, flush=True)


# cell descriptions

def description(cell):
    path = ROOT / "cells" / f"{cell}.py"
    spec = importlib.util.spec_from_file_location(f"cells.{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_sizes(cell):
    """Total width in um and finger count of each device of the schematic, by instance name."""
    sizes = {}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            params = dict(item.split("=") for item in fields[6:])
            sizes[fields[0].upper()] = (float(params["w"].rstrip("u")), int(params.get("ng", "1")))
    return sizes


def ports(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise StudyError(f"{path} not found; run 'signoff extract signoff/fickle_ring.toml {cell}'")
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", path.read_text(), re.M | re.I)
    if not match:
        raise StudyError(f"{path}: no .subckt {cell}")
    return match.group(1).split()


# decks

def pwl(levels, vdd):
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            centre = index * STEP
            points += [(centre - RAMP / 2, levels[index - 1] * vdd), (centre + RAMP / 2, levels[index] * vdd)]
    return " ".join(f"{time * 1e9:.4f}n {level:g}" for time, level in points)


def deck(cell, corner, pdk_root):
    process, vdd, temp = CORNERS[corner]
    names = {"A": "a", "B": "b", "Q": "q", "VDD": "vdd", "VSS": "vss"}
    if cell in CONTROLS:
        names[CONTROLS[cell]] = "vdd"
    order = ports(cell)
    lines = [
        f"* {cell} delays and balance, {corner}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f'.include "{Path(pdk_root) / KIT / KIT_SPICE}"',
        f'.include "{EXTRACTED / cell}.spice"',
        "",
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"va a 0 pwl({pwl([step[0] for step in SEQUENCE], vdd)})",
        f"vb b 0 pwl({pwl([step[1] for step in SEQUENCE], vdd)})",
        f"xdut {' '.join(names[port] for port in order)} {cell}",
        f"cload q 0 {LOAD * 1e15:g}f",
    ]
    stop = len(SEQUENCE) * STEP

    # balance copies, both inputs from one pulse through kit buffers
    if cell in BALANCE_CELLS:
        lines.append(f"vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)")
        for index, load in enumerate(BALANCE_LOADS):
            lines += [f"xdrive_a{index} a{index} in vdd vss sg13g2_buf_1",
                      f"xdrive_b{index} b{index} in vdd vss sg13g2_buf_1",
                      f"xbal{index} a{index} b{index} q{index} vdd vss {cell}",
                      f"cbal{index} q{index} 0 {load * 1e15:g}f"]
        stop = max(stop, BALANCE_STOP)

    # A 5 ps cap on the step keeps ngspice off a timestep failure at the input breakpoints.
    lines += ["", ".control", "set num_threads=1", f"tran 1p {stop * 1e9:g}n 0 5p", ""]
    for index, (pin, edge) in ARCS.items():
        start = f"{(index * STEP - RAMP) * 1e9:.4f}n"
        lines.append(f"meas tran held{index} find v(q) at={start}")
        for name, level in (("mid", 0.5), ("low", 0.2), ("high", 0.8)):
            lines.append(f"meas tran {name}{index} when v(q)={level * vdd:g} {edge}=1 td={start}")
    if cell in BALANCE_CELLS:
        for index in range(len(BALANCE_LOADS)):
            for edge in ("rise", "fall"):
                for name, level in (("low", 0.2), ("high", 0.8)):
                    lines.append(f"meas tran bal{index}_{edge}_{name} when v(q{index})={level * vdd:g} {edge}=2")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(cell, corner, pdk_root, work):
    folder = Path(work) / f"{cell}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck(cell, corner, pdk_root))
    say(f"c2 sizing: {cell} at {corner}")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                             capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{cell} at {corner}: ngspice ran past {TIMEOUT} s") from None
    log = run.stdout + run.stderr
    (folder / "deck.log").write_text(log)
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    if run.returncode != 0:
        raise StudyError(f"{cell} at {corner}: ngspice stopped, see {folder / 'deck.log'}")
    return measured(cell, corner, values, folder)


def measured(cell, corner, values, folder):
    vdd = CORNERS[corner][1]

    def value(name):
        if name not in values:
            raise StudyError(f"{cell} at {corner}: no {name} in {folder / 'deck.log'}")
        return values[name]

    result = {"delay": {}, "slew": {}, "balance": {}}
    for index, (pin, edge) in ARCS.items():
        held = value(f"held{index}") / vdd
        if abs(held - (0 if edge == "rise" else 1)) > 0.05:
            raise StudyError(f"{cell} at {corner}: Q is {held:.2f} vdd before the {pin} {edge} edge")
        result["delay"][pin, edge] = value(f"mid{index}") - index * STEP
        result["slew"][pin, edge] = abs(value(f"high{index}") - value(f"low{index}"))
    if cell in BALANCE_CELLS:
        for index, load in enumerate(BALANCE_LOADS):
            rise = value(f"bal{index}_rise_high") - value(f"bal{index}_rise_low")
            fall = value(f"bal{index}_fall_low") - value(f"bal{index}_fall_high")
            result["balance"][load] = (rise, fall)
    return result


# report

def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def width_text(sizes, names):
    """N / P widths of a role, with the finger count in parentheses where there are several."""
    parts = []
    for name in names:
        if name not in sizes:
            return "none"
        width, fingers = sizes[name]
        parts.append(f"{width:.2f}" + (f" ({fingers})" if fingers > 1 else ""))
    return " / ".join(parts)


def sizes_table(cells):
    rows = [("cell", "sites", "network N / P", "output N / P", "control N / P", "transistors")]
    for cell in cells:
        sizes = schematic_sizes(cell)
        control = [name for name in sizes if name in ("XNRST", "XNSET")] + \
                  [name for name in sizes if name in ("XPRST", "XPSET")]
        rows.append((cell, str(description(cell).SITES), width_text(sizes, ("XNA1", "XPA1")),
                     width_text(sizes, ("XNO", "XPO")), width_text(sizes, control) if control else "none",
                     str(len(sizes))))
    return table(rows)


def delay_table(results, cells, corners):
    rows = [("cell", "arc", *(f"{corner} ps" for corner in corners), *(f"{corner} vs {REFERENCE}" for corner in corners),
             "Q slew tt ps")]
    worst = {}
    for cell in cells:
        for pin, edge in ARCS.values():
            row = [cell, f"{pin} to Q {edge}"]
            row += [f"{results[cell, corner]['delay'][pin, edge] * 1e12:.1f}" for corner in corners]
            for corner in corners:
                change = results[cell, corner]["delay"][pin, edge] / results[REFERENCE, corner]["delay"][pin, edge] - 1
                row.append(f"{change * 100:+.1f}%")
                worst[cell, corner] = max(worst.get((cell, corner), 0.0), abs(change))
            row.append(f"{results[cell, corners[0]]['slew'][pin, edge] * 1e12:.1f}")
            rows.append(tuple(row))
    return table(rows), worst


def balance_table(results, corners):
    rows = [("cell", "corner", *(f"{load * 1e15:g} fF" for load in BALANCE_LOADS), "rise / fall at 20 fF (ps)")]
    for cell in BALANCE_CELLS:
        for corner in corners:
            balance = results[cell, corner]["balance"]
            rise, fall = balance[20e-15]
            rows.append((cell, corner, *(f"{balance[load][0] / balance[load][1]:.3f}" for load in BALANCE_LOADS),
                         f"{rise * 1e12:.1f} / {fall * 1e12:.1f}"))
    return table(rows)


def verdicts(results, worst, corners):
    lines = []
    for cell in CELLS:
        if cell == REFERENCE:
            continue
        if cell in BALANCE_CELLS:
            ratios = [rise / fall for rise, fall in results[cell, "tt"]["balance"].values()]
            inside = all(BALANCE_BOUNDS[0] <= ratio <= BALANCE_BOUNDS[1] for ratio in ratios)
            lines.append(f"{cell}: rise over fall time at tt from {min(ratios):.3f} to {max(ratios):.3f}, "
                         f"{'inside' if inside else 'outside'} {BALANCE_BOUNDS[0]} to {BALANCE_BOUNDS[1]}.")
        else:
            change = worst[cell, "tt"]
            lines.append(f"{cell}: the largest delay difference from {REFERENCE} at tt is {change * 100:.1f} percent, "
                         f"{'within' if change <= DELAY_LIMIT else 'outside'} {DELAY_LIMIT * 100:g} percent"
                         + (f" ({worst[cell, 'ss'] * 100:.1f} percent at ss)." if "ss" in corners else "."))
    return "\n\n".join(textwrap.fill(line, 96) for line in lines)


def ngspice_version():
    run = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", run.stdout)
    return match.group(1) if match else "unknown"


def report(results, corners):
    delays, worst = delay_table(results, CELLS, corners)
    controls = ", ".join(f"{pin} of {cell}" for cell, pin in CONTROLS.items())
    parts = [
        "Two-input C-element sizing, generated by benches/studies/c2_sizing.py",
        "",
        f"Run on {datetime.date.today().isoformat()} with ngspice {ngspice_version()}, one thread and one "
        f"process a cell and corner, on build/extracted/CELL.spice from 'signoff extract "
        f"signoff/fickle_ring.toml CELL'. The corners are tt (mos_tt, 1.2 V, 25 C) and ss (mos_ss, "
        f"1.08 V, 125 C).",
        "",
        "Sizes",
        "",
        "Widths in um are totals from the schematics (cells/CELL.spice), with the finger count in parentheses, "
        "and sites come from the layout descriptions (cells/CELL.py). Each of the 5 network NMOS and 5 "
        "network PMOS has the width given.",
        "",
        sizes_table(CELLS),
        "",
        "Delays",
        "",
        f"Each input moves on a straight ramp of {RAMP * 1e12:.0f} ps rail to rail ({SLEW * 1e12:g} ps from 20 "
        f"to 80 percent), with {LOAD * 1e15:g} fF on Q. The side input moves {STEP * 1e9:g} ns before the "
        f"measured edge, so Q holds the other level when it comes, and {controls} stay at vdd. Delays are "
        f"from the input's to Q's crossing of vdd/2, the Q slew from 20 to 80 percent.",
        "",
        delays,
        "",
        "Balance",
        "",
        "Rise over fall time of Q from 20 to 80 percent at the second edges of benches/balance.sp: both "
        "inputs from one pulse through sg13g2_buf_1, one copy of the cell and its drivers for each load.",
        "",
        balance_table(results, corners),
        "",
        verdicts(results, worst, corners),
        "",
        "You can regenerate this report with",
        "",
        "    make cells",
        "    signoff extract signoff/fickle_ring.toml " + " ".join(CELLS),
        "    .venv/bin/python benches/studies/c2_sizing.py",
        "",
        "which needs ngspice on PATH and PDK_ROOT pointing at a tree that holds ihp-sg13g2.",
    ]
    wrapped = [part if "\n" in part or part.startswith("    ") else textwrap.fill(part, 96) for part in parts]
    return "\n".join(wrapped) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="two-input C-element sizing study")
    parser.add_argument("--out", default=str(HERE / "c2_sizing.txt"))
    parser.add_argument("--work", default=str(ROOT / "build" / "studies" / "c2_sizing"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    corners = [corner for corner in CORNERS if corner in args.corners]
    try:
        if not pdk_root:
            raise StudyError("PDK_ROOT is not set")
        jobs = [(cell, corner) for corner in corners for cell in CELLS]
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            futures = {job: pool.submit(simulate, *job, pdk_root, args.work) for job in jobs}
            results = {job: future.result() for job, future in futures.items()}
    except StudyError as error:
        print(f"c2 sizing: {error}", file=sys.stderr)
        return 1
    text = report(results, corners)
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
