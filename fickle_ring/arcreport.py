"""Liberty timing arcs that OpenSTA does not build."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from fickle_ring.verilog import read_liberty, text

TIMEOUT = 300

# the Tcl side prints one tagged line per cell and per arc set, so anything untagged is OpenSTA's
SCRIPT = r"""
if {[catch {read_liberty $env(FICKLE_RING_LIBERTY)} message]} {
    puts "@@error $message"
    exit 2
}
puts "@@read"
foreach cell [get_lib_cells -quiet */*] {
    set name [get_name $cell]
    puts "@@cell\t$name"
    foreach arc_set [$cell timing_arc_sets] {
        set from ""
        catch {set from [get_name [$arc_set from]]}
        puts "@@arc\t$name\t$from\t[get_name [$arc_set to]]\t[$arc_set role]\t[$arc_set when]"
    }
}
puts "@@done"
"""

# OpenSTA roles that each Liberty timing_type can become
ROLES = {
    "combinational": {"combinational", "Latch D to Q"},
    "three_state_enable": {"tristate enable"},
    "three_state_disable": {"tristate disable"},
    "rising_edge": {"Reg Clk to Q", "Latch En to Q"},
    "falling_edge": {"Reg Clk to Q", "Latch En to Q"},
    "preset": {"Reg Set/Clr"},
    "clear": {"Reg Set/Clr"},
    "setup": {"setup", "latch setup", "clock gating setup"},
    "hold": {"hold", "latch hold", "clock gating hold"},
    "recovery": {"recovery"},
    "removal": {"removal"},
    "skew": {"skew"},
    "min_pulse_width": {"width"},
    "minimum_period": {"period"},
    "non_seq_setup": {"non-sequential setup", "setup"},
    "non_seq_hold": {"non-sequential hold", "hold"},
    "nochange": {"nochange"},
    "min_clock_tree_path": {"min clock tree path"},
    "max_clock_tree_path": {"max clock tree path"},
}

# OpenSTA builds these arc sets without the related pin
FROMLESS = {"min clock tree path", "max clock tree path"}


class ArcReportError(RuntimeError):
    pass


def roles(timing_type):
    stem = re.sub(r"_(rise|fall|rising|falling|high_high|high_low|low_high|low_low)$", "",
                  timing_type)
    return ROLES.get(timing_type) or ROLES.get(stem)


def group_lines(source):
    """Return the first and last line of every group as (names of the enclosing groups, lines)."""
    out = []
    stack = []
    header = ""
    header_line = 1
    line = 1
    position = 0
    while position < len(source):
        character = source[position]
        if source.startswith("/*", position):
            end = source.find("*/", position + 2)
            end = len(source) if end < 0 else end + 2
            line += source.count("\n", position, end)
            position = end
            continue
        if character == '"':
            end = position + 1
            while end < len(source) and source[end] != '"':
                end += 2 if source[end] == "\\" else 1
            header += source[position:end + 1]
            line += source.count("\n", position, end + 1)
            position = end + 1
            continue
        if character == "{":
            match = re.match(r"\s*([A-Za-z_]\w*)\s*\((.*)\)\s*$", header, re.S)
            kind, arguments = (match.group(1), match.group(2)) if match else (header.strip(), "")
            names = [item.strip().strip('"') for item in arguments.split(",") if item.strip()]
            stack.append((kind, names, header_line))
            header = ""
        elif character == "}":
            if stack:
                kind, names, first = stack.pop()
                out.append(([(item[0], item[1]) for item in stack] + [(kind, names)], first, line))
            header = ""
        elif character == ";":
            header = ""
        else:
            if not header.strip() and not character.isspace():
                header_line = line
            header += character
        if character == "\n":
            line += 1
        position += 1
    return out


def line_ranges(source):
    """Map each cell to its line range and each (cell, pin) to its timing groups' ranges."""
    cells, timings = {}, {}
    for path, first, last in group_lines(source):
        kinds = [kind for kind, _ in path]
        cell = path[1][1][0] if len(path) > 1 and path[1][1] else ""
        if kinds == ["library", "cell"]:
            cells[cell] = (first, last)
        elif kinds == ["library", "cell", "pin", "timing"]:
            for pin in path[2][1]:
                timings.setdefault((cell, pin), []).append((first, last))
    return cells, timings


def file_arcs(library, source, path):
    """Return the cells and every timing arc of the file, one per timing group and related pin."""
    cell_lines, timing_lines = line_ranges(source)
    cells = []
    arcs = []
    for cell in library.get_groups("cell"):
        name = text(cell.args[0]) if cell.args else ""
        cells.append((name, cell_lines.get(name, (0, 0))))
        for kind in ("bus", "bundle"):
            if cell.get_groups(kind):
                raise ArcReportError(f"{path}: {name} has {kind} groups, which are not supported")
        for pin_group in cell.get_groups("pin"):
            for pin in (text(argument) for argument in pin_group.args):
                timings = pin_group.get_groups("timing")
                ranges = timing_lines.get((name, pin), [])
                if len(ranges) != len(timings):
                    raise ArcReportError(f"{path}: found {len(ranges)} timing groups of "
                                         f"{name} {pin} in the text, liberty-parser {len(timings)}")
                for timing, span in zip(timings, ranges):
                    when = timing.get("when")
                    for source_pin in text(timing.get("related_pin", "")).split() or [""]:
                        arcs.append({
                            "cell": name,
                            "from": source_pin,
                            "to": pin,
                            "type": text(timing.get("timing_type", "combinational")),
                            "sense": text(timing.get("timing_sense", "")),
                            "when": text(when) if when is not None else "",
                            "lines": span,
                        })
    return cells, arcs


def run_sta(sta, path, timeout):
    """Return OpenSTA's messages while reading 'path', its cells and its timing arc sets."""
    with tempfile.TemporaryDirectory() as work:
        script = Path(work) / "arcs.tcl"
        script.write_text(SCRIPT)
        environment = dict(os.environ, FICKLE_RING_LIBERTY=path.name)

        # run in the Liberty's folder so that OpenSTA's messages hold no absolute path
        try:
            result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                                    cwd=path.parent, env=environment, capture_output=True,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise ArcReportError(f"{path}: sta timed out after {timeout} s") from None
        except OSError as exc:
            raise ArcReportError(f"cannot run {sta}: {exc}") from None
    output = (result.stdout + result.stderr).decode(errors="replace").splitlines()

    failure = next((line[len("@@error "):] for line in output if line.startswith("@@error ")),
                   None)
    if failure is not None:
        raise ArcReportError(f"{path}: OpenSTA cannot read it: {failure}")
    tail = " | ".join(line.strip() for line in output[-3:] if line.strip())
    if result.returncode < 0:
        raise ArcReportError(f"{path}: sta crashed with signal {-result.returncode}: {tail}")
    if result.returncode != 0 or "@@done" not in output:
        raise ArcReportError(f"{path}: sta stopped with exit code {result.returncode} before "
                             f"listing every arc: {tail}")

    messages, cells, arcs = [], [], []
    reading = True
    for line in output:
        if line == "@@read":
            reading = False
        elif line.startswith("@@cell\t"):
            cells.append(line.split("\t")[1])
        elif line.startswith("@@arc\t"):
            fields = line.split("\t")
            if len(fields) != 6:
                raise ArcReportError(f"{path}: cannot read the sta line '{line}'")
            arcs.append(dict(zip(("cell", "from", "to", "role", "when"), fields[1:])))
        elif line == "@@done" or not line.strip():
            continue
        elif reading:
            messages.append(line.strip())
        else:
            raise ArcReportError(f"{path}: unexpected sta output after reading: {line}")
    return messages, cells, arcs


def same_condition(first, second):
    """Whether two when conditions hold for exactly the same pin values."""
    import sympy
    from liberty.boolean_functions import parse_boolean_function

    if not first or not second:
        return first == second
    try:
        trees = parse_boolean_function(first), parse_boolean_function(second)
    except Exception:
        return first.replace(" ", "") == second.replace(" ", "")
    return not sympy.satisfiable(sympy.Xor(*trees))


def arc_name(arc):
    name = f"{arc['cell'] or '(no name)'} {arc['from'] or '(no related_pin)'}->{arc['to']} " \
           f"{arc['type']} {arc['sense'] or '(no timing_sense)'}"
    return name + (f' when "{arc["when"]}"' if arc["when"] else "")


def compare(path, sta, timeout):
    """Return the report section of one Liberty file, and its counts of arcs and built arcs."""
    library = read_liberty(path, ArcReportError)
    cells, arcs = file_arcs(library, path.read_text(), path)
    messages, built_cells, built = run_sta(sta, path, timeout)

    # pair each arc of the file with an unused arc set of the same pins, role and condition
    used = set()
    missing = []
    for arc in arcs:
        accepted = roles(arc["type"])
        match = next((index for index, candidate in enumerate(built)
                      if index not in used
                      and (candidate["cell"], candidate["to"]) == (arc["cell"], arc["to"])
                      and (candidate["from"] == arc["from"] or candidate["role"] in FROMLESS)
                      and (accepted is None or candidate["role"] in accepted)
                      and same_condition(arc["when"], candidate["when"])), None)
        if match is None:
            missing.append(arc)
        else:
            used.add(match)
    extra = [candidate for index, candidate in enumerate(built) if index not in used]
    unread = [(cell, span) for cell, span in cells if cell not in built_cells]

    def reasons(span):
        first, last = span
        return [message for message in messages
                if any(first <= int(number) <= last
                       for number in re.findall(r"\bline (\d+)", message))]

    lines = [path.name,
             f"  OpenSTA reads {len(cells) - len(unread)} of {len(cells)} cells and builds "
             f"{len(arcs) - len(missing)} of {len(arcs)} timing arcs."]
    if missing:
        lines.append("  Arcs that OpenSTA does not build:")
        for arc in missing:
            first, last = arc["lines"]
            found = reasons(arc["lines"])
            if arc["cell"] not in built_cells:
                found.append(f"OpenSTA does not read cell {arc['cell'] or '(no name)'}.")
            lines.append(f"    {arc_name(arc)} (lines {first} to {last})")
            lines += [f"      {reason}" for reason in found] or ["      OpenSTA gave no reason."]
    else:
        lines.append("  OpenSTA builds every arc of this file.")
    if unread:
        lines.append("  Cells that OpenSTA does not read:")
        for cell, span in unread:
            lines.append(f"    {cell or '(no name)'} (lines {span[0]} to {span[1]})")
            lines += [f"      {reason}" for reason in reasons(span)] or \
                ["      OpenSTA gave no reason."]
    else:
        lines.append("  OpenSTA reads every cell of this file.")
    if extra:
        lines.append("  Arc sets that OpenSTA builds and the file does not hold:")
        lines += [f"    {arc['cell']} {arc['from']}->{arc['to']} {arc['role']}"
                  + (f' when "{arc["when"]}"' if arc["when"] else "") for arc in extra]
    if messages:
        lines.append("  OpenSTA's messages while reading:")
        lines += [f"    {message}" for message in messages]
    else:
        lines.append("  OpenSTA printed no warning while reading this file.")
    return "\n".join(lines) + "\n", len(arcs), len(arcs) - len(missing)


def version(sta, timeout):
    try:
        result = subprocess.run([sta, "-version"], capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ArcReportError(f"{sta} -version timed out after {timeout} s") from None
    except OSError as exc:
        raise ArcReportError(f"cannot run {sta}: {exc}") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise ArcReportError(f"{sta} -version failed: {result.stderr.strip()}")
    return result.stdout.strip().splitlines()[0]


def report(paths, sta="sta", timeout=TIMEOUT):
    """Return the arc report of the Liberty files 'paths'."""
    found = shutil.which(sta)
    if found is None:
        raise ArcReportError(f"{sta} not found; OpenSTA is needed for the arc report")
    paths = [Path(path) for path in paths]
    for path in paths:
        if not path.is_file():
            raise ArcReportError(f"{path}: Liberty file not found")
    names = [path.name for path in paths]
    if len(set(names)) != len(names):
        raise ArcReportError("two Liberty files share a file name")

    sections = [f"# Liberty arcs that OpenSTA {version(found, timeout)} does not build, "
                "generated by fickle_ring/arcreport.py\n"]
    for path in paths:
        section, count, built = compare(path, found, timeout)
        print(f"arcreport: {path.name}: OpenSTA builds {built} of {count} arcs", flush=True)
        sections.append(section)
    return "\n".join(sections)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("libs", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--sta", default="sta")
    parser.add_argument("--timeout", type=int, default=TIMEOUT)
    args = parser.parse_args(argv)
    try:
        text_out = report(args.libs, args.sta, args.timeout)
    except ArcReportError as error:
        print(f"arcreport: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text_out)
    print(f"arcreport: report -> {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
