#!/usr/bin/env python3
# Stdcell C-element forms for the reference ring

import argparse
import itertools
import os
import queue
import re
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT = "ihp-sg13g2"
STAGES = 16
SET_STAGES = (0, 4, 8, 12)
RESET_STAGES = (2, 6, 10, 14)
HELD = (1, 1, 0, 0) * 4
WIRE_FF = 2
RELEASE = 1e-9
EDGE = 20e-12
FIRST_RISE, LAST_RISE = 4, 12
FINE_STEP = 1e-12
TIMEOUT = 1800


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    stop: float


CORNERS = {"tt": Corner("tt", 1.2, 25, 20e-9), "ss": Corner("ss", 1.08, 125, 40e-9)}


class StudyError(RuntimeError):
    pass


# kit cells, output first then inputs in port order

def nand(*inputs):
    return not all(inputs)


def nor(*inputs):
    return not any(inputs)


CELLS = {
    "sg13g2_inv_1": lambda a: not a,
    "sg13g2_nand2_1": nand,
    "sg13g2_nand3_1": nand,
    "sg13g2_nand4_1": nand,
    "sg13g2_nor2_1": nor,
    "sg13g2_nor3_1": nor,
    "sg13g2_or2_1": lambda a, b: a or b,
    "sg13g2_o21ai_1": lambda a1, a2, b1: not ((a1 or a2) and b1),
    "sg13g2_a21oi_1": lambda a1, a2, b1: not ((a1 and a2) or b1),
    "sg13g2_a22oi_1": lambda a1, a2, b1, b2: not ((a1 and a2) or (b1 and b2)),
}


def gate(cell, output, *inputs):
    return (f"sg13g2_{cell}", output, inputs)


# forms
# Stage nets are F, R, Q, rb and the stage's own internal nets. The ring-wide nets are
# ref_reset_b and rst (rst = not ref_reset_b, one shared inverter). Every stage also gets
# its own rb = inv(R) ahead of the gates listed here.

def majority():
    core = [gate("nand2_1", "n1", "F", "rb"), gate("nand2_1", "n2", "F", "Q"),
            gate("nand2_1", "n3", "rb", "Q")]
    gated = [gate("nand3_1", "n1", "F", "rb", "ref_reset_b"),
             gate("nand3_1", "n2", "F", "Q", "ref_reset_b"),
             gate("nand3_1", "n3", "rb", "Q", "ref_reset_b")]
    return {
        "plain": core + [gate("nand3_1", "Q", "n1", "n2", "n3")],
        "set": core + [gate("nand4_1", "Q", "n1", "n2", "n3", "ref_reset_b")],
        "reset": gated + [gate("nand3_1", "Q", "n1", "n2", "n3")],
    }


def nand_o21ai(late_first=False):
    core = [gate("nand2_1", "n1", "F", "rb"), gate("o21ai_1", "n2", "F", "rb", "Q")]
    first, second = ("n2", "n1") if late_first else ("n1", "n2")
    return {
        "plain": core + [gate("nand2_1", "Q", first, second)],
        "set": core + [gate("nand3_1", "Q", first, second, "ref_reset_b")],
        "reset": core + [gate("a21oi_1", "Q", first, second, "rst")],
    }


def a22oi():
    core = [gate("or2_1", "t", "F", "rb"), gate("a22oi_1", "qb", "F", "rb", "Q", "t")]
    return {
        "plain": core + [gate("inv_1", "Q", "qb")],
        "set": core + [gate("nand2_1", "Q", "qb", "ref_reset_b")],
        "reset": core + [gate("nor2_1", "Q", "rst", "qb")],
    }


def a22oi_majority(pair):
    # Keep this a22oi pin order, the fastest of four tried on a22oi_rq at tt (990 to 1045 MHz).
    other, alone = ("F", "rb") if pair == "F" else ("rb", "F")
    core = [gate("or2_1", "u", other, "Q"), gate("a22oi_1", "qb", alone, "u", "Q", other)]
    return {
        "plain": core + [gate("inv_1", "Q", "qb")],
        "set": core + [gate("nand2_1", "Q", "qb", "ref_reset_b")],
        "reset": core + [gate("nor2_1", "Q", "rst", "qb")],
    }


def nor_a21oi():
    core = [gate("nor2_1", "n1", "F", "rb"), gate("a21oi_1", "n2", "F", "rb", "Q")]
    return {
        "plain": core + [gate("nor2_1", "Q", "n2", "n1")],
        "set": core + [gate("o21ai_1", "Q", "n2", "n1", "ref_reset_b")],
        "reset": core + [gate("nor3_1", "Q", "rst", "n1", "n2")],
    }


FORMS = {
    "majority": majority(),
    "nand_o21ai": nand_o21ai(),
    "a22oi": a22oi(),
    "nand_o21ai_swap": nand_o21ai(late_first=True),
    "nor_a21oi": nor_a21oi(),
    "a22oi_fq": a22oi_majority("F"),
    "a22oi_rq": a22oi_majority("rb"),
}


def stage_gates(form, kind):
    return [gate("inv_1", "rb", "R")] + FORMS[form][kind]


def kind_of(index):
    if index in SET_STAGES:
        return "set"
    if index in RESET_STAGES:
        return "reset"
    return "plain"


# logic check

def settle(gates, values):
    """Evaluate the gates in order, Q read as held; returns the new Q."""
    values = dict(values)
    for cell, output, inputs in gates:
        missing = [name for name in inputs if name not in values]
        if missing:
            raise StudyError(f"{cell} driving {output} reads undriven {', '.join(missing)}")
        result = CELLS[cell](*(values[name] for name in inputs))
        if output == "Q":
            return int(result)
        values[output] = int(result)
    raise StudyError("no gate drives Q")


def check_form(form):
    for kind in ("plain", "set", "reset"):
        gates = stage_gates(form, kind)
        outputs = [output for _, output, _ in gates]
        if outputs.count("Q") != 1 or outputs[-1] != "Q":
            raise StudyError(f"{form} {kind}: the last gate, and no other, must drive Q")
        for f, r, q, released in itertools.product((0, 1), repeat=4):
            rb = 1 - r
            want = (f & rb) | (q & (f | rb))
            if not released and kind != "plain":
                want = 1 if kind == "set" else 0
            values = {"F": f, "R": r, "ref_reset_b": released, "rst": 1 - released}
            got = settle(gates, dict(values, Q=q))
            again = settle(gates, dict(values, Q=got))
            if got != want or again != got:
                raise StudyError(f"{form} {kind}: F={f} R={r} Q={q} ref_reset_b={released} "
                                 f"gives Q={got}, expected {want}")

    ring = [0] * STAGES
    for _ in range(STAGES):
        ring = [settle(stage_gates(form, kind_of(index)),
                       {"F": ring[index - 1], "R": ring[(index + 1) % STAGES], "Q": ring[index],
                        "ref_reset_b": 0, "rst": 1})
                for index in range(STAGES)]
    if tuple(ring) != HELD:
        raise StudyError(f"{form}: ring holds {''.join(map(str, ring))} under reset")


# areas from the kit LEF

def cell_sizes(lef):
    sizes, macro = {}, None
    for line in Path(lef).read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro:
            sizes[macro] = float(words[1]) * float(words[3])
            macro = None
    return sizes


def stage_cost(form, kind, sizes):
    cells = [cell for cell, _, _ in stage_gates(form, kind)]
    return len(cells), sum(sizes[cell] for cell in cells)


# deck

def stage_lines(form, index):
    nets = {"F": f"q{(index - 1) % STAGES}", "R": f"q{(index + 1) % STAGES}", "Q": f"q{index}",
            "ref_reset_b": "ref_reset_b", "rst": "rst"}
    lines = [f"* stage {index}, {kind_of(index)}"]
    for cell, output, inputs in stage_gates(form, kind_of(index)):
        ports = [nets.get(name, f"{name}_{index}") for name in (output, *inputs)]
        lines.append(f"x{output.lower()}_{index} {' '.join(ports)} vdd vss {cell}")
    lines.append(f"cwire{index} q{index} 0 {WIRE_FF}f")
    return lines


def deck(form, corner, step, pdk_root):
    spice = pdk_root / KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    uses_rst = any("rst" in inputs for kind in FORMS[form].values() for _, _, inputs in kind)
    lines = [
        f"* Reference ring, form {form}, {corner.process}, step {step * 1e12:g} ps",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f'.include "{spice}"',
        f".options temp={corner.temp:g}",
        "",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        f"vreset ref_reset_b 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + EDGE:g} {corner.vdd:g})",
    ]
    if uses_rst:
        lines.append("xrst rst ref_reset_b vdd vss sg13g2_inv_1")
    for index in range(STAGES):
        lines += [""] + stage_lines(form, index)
    lines += [
        "",
        "* tap on stage 0",
        "xtap_inv tap_b q0 vdd vss sg13g2_inv_1",
        "xtap_buf tap tap_b vdd vss sg13g2_buf_1",
        "",
        f".tran {step:g} {corner.stop:g} 0 {step:g}",
        ".control",
        "set num_threads=1",
        "run",
    ]
    lines += [f"meas tran rise{count} when v(tap)={corner.vdd / 2:g} rise={count} td={RELEASE:g}"
              for count in (FIRST_RISE, LAST_RISE)]
    lines += [f"meas tran held{index} find v(q{index}) at={RELEASE * 0.9:g}" for index in range(STAGES)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice

VALUE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
FATAL = re.compile(r"\berror\b|failed|aborted|too small", re.I)


def run_deck(text, name, folder):
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    command = ["/usr/bin/time", "-f", "%U %S", "-o", f"{name}.time", "ngspice", "-b", f"{name}.sp"]
    try:
        run = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                             text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder / name}.sp ran past {TIMEOUT} s") from None
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    # Let failed gmin steps pass, because source stepping then finds the operating point.
    trouble = [line for line in log.splitlines() if FATAL.search(line) and "gmin stepping" not in line]
    if run.returncode != 0 or trouble:
        raise StudyError(f"{folder / name}.sp: ngspice stopped, see {name}.log")
    user, system = (float(word) for word in (folder / f"{name}.time").read_text().split()[-2:])
    return log, user + system


def measure(form, corner_name, step, folders, pdk_root, say):
    corner = CORNERS[corner_name]
    name = f"{form}_{corner_name}_{step * 1e12:g}ps"
    folder = folders.get()
    try:
        say(f"  run {name} in {folder.name}")
        log, cpu = run_deck(deck(form, corner, step, pdk_root), name, folder)
    finally:
        folders.put(folder)
    found = {key: float(value) for key, value in VALUE.findall(log)}
    keys = [f"rise{FIRST_RISE}", f"rise{LAST_RISE}"]
    if any(key not in found for key in keys):
        raise StudyError(f"{name}: fewer than {LAST_RISE} rising edges on the tap by "
                         f"{corner.stop * 1e9:g} ns")
    held = tuple(int(found[f"held{index}"] > corner.vdd / 2) for index in range(STAGES))
    if held != HELD:
        raise StudyError(f"{name}: ring holds {''.join(map(str, held))} under reset")
    stepped = "Starting source stepping" in log
    megahertz = (LAST_RISE - FIRST_RISE) / (found[keys[1]] - found[keys[0]]) / 1e6
    say(f"  done {name}: {megahertz:.1f} MHz, {cpu:.1f} s CPU"
        + (", operating point by source stepping" if stepped else ""))
    return megahertz, cpu, stepped


# report

def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def picoseconds(step):
    return f"{step * 1e12:g} ps"


def report(path, forms, step, checked, results, costs):
    tt = {form: results[form, "tt", step][0] for form in forms}
    fine = {form: results[form, "tt", FINE_STEP][0] for form in forms}
    fastest = max(forms, key=tt.get)

    # main table
    kinds = ("plain", "set", "reset")
    chosen, fine_label = picoseconds(step), picoseconds(FINE_STEP)
    rows = [("form", f"tt MHz {chosen}", f"tt MHz {fine_label}", f"ss MHz {chosen}", f"CPU s tt {chosen}",
             f"CPU s tt {fine_label}", f"CPU s ss {chosen}", "gates p/s/r", "area um2 p/s/r")]
    for form in forms:
        rows.append((form, f"{tt[form]:.1f}", f"{fine[form]:.1f}", f"{results[form, 'ss', step][0]:.1f}",
                     f"{results[form, 'tt', step][1]:.1f}", f"{results[form, 'tt', FINE_STEP][1]:.1f}",
                     f"{results[form, 'ss', step][1]:.1f}",
                     "/".join(str(costs[form, kind][0]) for kind in kinds),
                     "/".join(f"{costs[form, kind][1]:.2f}" for kind in kinds)))

    # step check
    steps = sorted({FINE_STEP, step, *checked})
    error = {(form, each): abs(results[form, "tt", each][0] / fine[form] - 1) * 100
             for form in forms for each in steps}
    worst = {each: max(error[form, each] for form in forms) for each in steps}
    step_rows = [("form", *(picoseconds(each) for each in steps))]
    for form in forms:
        step_rows.append((form, *(f"{results[form, 'tt', each][0]:.1f} {error[form, each]:.2f}% "
                                  f"{results[form, 'tt', each][1]:.0f}s" for each in steps)))
    coarser = [each for each in steps if each > step]
    stepped = sorted({f"{form} at {corner}" for (form, corner, _), result in results.items()
                      if form in forms and result[2]})
    stepping = ""
    if stepped:
        stepping = "\n\n" + textwrap.fill(
            "The operating point under reset needed source stepping, after gmin stepping failed, "
            f"in these runs: {', '.join(stepped)}. The held 1100 pattern was checked on every "
            "stage in every run.", 90)
    accuracy = (f"Every tt run was repeated at the steps below. Each entry gives MHz, the error against "
                f"{picoseconds(FINE_STEP)} and the CPU seconds. At {picoseconds(step)} the worst error is "
                f"{worst[step]:.2f}%, which {'meets' if worst[step] <= 1 else 'misses'} the target of "
                "about 1%.")
    if coarser and worst[step] > 0:
        accuracy += (f" At {picoseconds(coarser[0])} the worst error is {worst[coarser[0]]:.2f}%, "
                     f"{worst[coarser[0]] / worst[step]:.1f} times that at {picoseconds(step)}, "
                     "which leaves little margin for a faster ring.")

    # gate lists
    listing = []
    for form in forms:
        listing.append(form)
        for kind in kinds:
            gates = ", ".join(f"{output} = {cell.removeprefix('sg13g2_')}({', '.join(inputs)})"
                              for cell, output, inputs in FORMS[form][kind])
            listing.append(f"  {kind:<6} {gates}")

    text = f"""Reference ring forms, generated by reference_forms.py

The reference ring of fr_trng has {STAGES} stages and holds 8 tokens. Stage i is a Muller
C-element of sg13g2_stdcell gates, Q_i = C(Q_i-1, not Q_i+1), with its own sg13g2_inv_1
making rb = not R. Stages 0, 4, 8 and 12 are set to 1 and stages 2, 6, 10 and 14 are reset
to 0 while ref_reset_b is low, so the ring holds 1100 repeated. One shared sg13g2_inv_1
makes rst = not ref_reset_b. Every ring net carries {WIRE_FF} fF to ground as wire, and stage 0
is tapped through sg13g2_inv_1 and sg13g2_buf_1 with the buffer output left unloaded.

Every form was checked against Q = F.rb + Q.(F + rb), its set and reset forcing and the
1100 reset pattern before it was simulated.

Method

ngspice 45 ran each deck on one thread. ref_reset_b is released at 1 ns with a 20 ps edge,
and the period is taken on the buffer output from rising crossing {FIRST_RISE} to {LAST_RISE} of
vdd/2 (8 periods). The tt corner is mos_tt at 25 C and 1.2 V, and the ss corner is mos_ss
at 125 C and 1.08 V. Both use a maximum time step of {picoseconds(step)}, and the tt run was
repeated at {picoseconds(FINE_STEP)}. CPU time is the user and system time of one ngspice run.{stepping}

Gate counts and areas are per stage for plain, set and reset stages (p/s/r). They include
the stage's own rb inverter and leave out the shared rst inverter (one per ring). Areas
are the SIZE of each cell in the kit LEF.

Results

{table(rows)}

The fastest form at tt is {fastest}, at {tt[fastest]:.1f} MHz.

Time step

{textwrap.fill(accuracy, 90)}

{table(step_rows)}

Forms

Inputs are listed in the kit's port order (rb = not R, rst = not ref_reset_b). The static
ref_reset_b or rst input is placed on the series transistor furthest from the output in
nand and nor gates. In a21oi and o21ai it can only go on B1. The majority reset stage gates
n1, n2 and n3 with ref_reset_b, because gating fewer of them leaves the stage holding its
state instead of forcing 0.

{chr(10).join(listing)}

You can regenerate this report with benches/studies/reference_forms.py, which needs
ngspice on PATH and PDK_ROOT pointing at a tree that holds ihp-sg13g2.
"""
    Path(path).write_text(text)
    return fastest


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stdcell C-element forms for the reference ring")
    parser.add_argument("--forms", nargs="+", choices=sorted(FORMS), default=list(FORMS))
    parser.add_argument("--step", type=float, default=10e-12, help="maximum time step in s")
    parser.add_argument("--check-steps", type=float, nargs="*", default=[5e-12, 20e-12],
                        help="further tt steps compared with 1 ps")
    parser.add_argument("--workers", type=int, choices=range(1, 5), default=4)
    parser.add_argument("--run-dir", default="/tmp/reference_forms")
    parser.add_argument("--report", default=str(HERE / "reference_forms.txt"))
    args = parser.parse_args(argv)

    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    spiceinit = pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    lef = pdk_root / KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    if not spiceinit.is_file() or not lef.is_file():
        print(f"reference_forms: no {KIT} under PDK_ROOT '{pdk_root}'", file=sys.stderr)
        return 1

    def say(message):
        print(message, flush=True)

    try:
        # check logic
        for form in args.forms:
            check_form(form)
            say(f"reference_forms: {form} logic checked")
        sizes = cell_sizes(lef)
        costs = {(form, kind): stage_cost(form, kind, sizes)
                 for form in args.forms for kind in ("plain", "set", "reset")}

        # prepare worker folders
        folders = queue.Queue()
        for worker in range(args.workers):
            folder = Path(args.run_dir) / f"worker{worker}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(spiceinit, folder / ".spiceinit")
            folders.put(folder)

        # run the decks, slowest first
        steps = sorted({FINE_STEP, args.step, *args.check_steps})
        jobs = [(form, "tt", step) for step in steps for form in args.forms]
        jobs += [(form, "ss", args.step) for form in args.forms]
        say(f"reference_forms: {len(jobs)} ngspice runs on {args.workers} workers in {args.run_dir}")
        started = time.monotonic()
        with ThreadPoolExecutor(args.workers) as pool:
            futures = {job: pool.submit(measure, *job, folders, pdk_root, say) for job in jobs}
            results = {job: future.result() for job, future in futures.items()}
        say(f"reference_forms: runs took {time.monotonic() - started:.0f} s")

        fastest = report(args.report, args.forms, args.step, args.check_steps, results, costs)
    except StudyError as error:
        print(f"reference_forms: FAIL: {error}", file=sys.stderr)
        return 1
    say(f"reference_forms: fastest at tt is {fastest}, wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
