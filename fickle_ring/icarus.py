"""Icarus Verilog runs of a netlist with SDF delays."""

import os
import re
import shutil
import xml.etree.ElementTree as ElementTree
from contextlib import contextmanager
from pathlib import Path

from fickle_ring import ROOT

KIT_VERILOG_FOLDER = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"
KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
BUILD_ARGS = ["-gspecify", "-ginterconnect"]
CORNER_DEFINES = {"tt": {}, "ss": {"FR_CORNER_SS": 1}}
TOP_SUFFIX = "_top"
INSTANCE = "block"
ANNOTATED = "fr_sdf_annotated"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")

# The kit's models draw these when compiled, because Icarus drops their timing checks and
# ifnone paths. Any other compiler message fails the build.
KIT_WARNINGS = ("Timing checks are not supported", "ifnone with an edge-sensitive path is not supported")
COMPILER_MESSAGE = re.compile(r"warning|error|sorry", re.I)

# what Icarus prints on an SDF entry that it cannot read or apply
SDF_MESSAGE = re.compile(r"SDF (ERROR|WARNING|INFO)|intermodpath|^\s*VPI error|^ERROR: |Could not find net|"
                         r"ginterconnect|Skipping this annotation", re.I)


class IcarusError(RuntimeError):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise IcarusError("PDK_ROOT is not set")
    paths = [Path(root) / KIT_VERILOG_FOLDER / name for name in KIT_MODELS]
    for path in paths:
        if not path.is_file():
            raise IcarusError(f"{path}: the kit's Verilog model is missing")
    return paths


def project_models(folder=ROOT / "verilog"):
    paths = sorted(Path(folder).glob("fr_*.v"))
    if not paths:
        raise IcarusError(f"no fr_*.v model in {folder}")
    return paths


def ports(netlist, module):
    """[(name, direction, range)] of a netlist module, read through Yosys."""
    import json
    import tempfile

    from fickle_ring.netcompare import NetlistError, run_yosys

    with tempfile.TemporaryDirectory() as folder:
        json_path = Path(folder) / "netlist.json"
        try:
            run_yosys(netlist, json_path)
        except NetlistError as error:
            raise IcarusError(f"{netlist}: {error}") from None
        design = json.loads(json_path.read_text())
    entry = design.get("modules", {}).get(module)
    if entry is None:
        raise IcarusError(f"{netlist}: no module {module}")
    found = []
    for name, port in entry.get("ports", {}).items():
        if not NAME.match(name):
            raise IcarusError(f"{netlist}: port {name} is no plain name")
        width, offset = len(port["bits"]), port.get("offset", 0)
        span = (offset, offset + width - 1) if port.get("upto") else (offset + width - 1, offset)
        found.append((name, port["direction"], f"[{span[0]}:{span[1]}] " if width > 1 else ""))
    if not found:
        raise IcarusError(f"{netlist}: module {module} has no ports")
    return found


def top_module(netlist, toplevel, path, sdf=None):
    """Write the simulation top, which holds the netlist as instance 'block' and annotates it."""
    # Icarus finds no net for an INTERCONNECT that ends on a port of the root module, so
    # the netlist sits one level down.
    names = ports(netlist, toplevel)
    lines = [f"// Simulation top of {toplevel}, written by fickle_ring/icarus.py",
             f"module {toplevel}{TOP_SUFFIX} ({', '.join(name for name, _, _ in names)});"]
    lines += [f"  {direction} {span}{name};" for name, direction, span in names]
    lines += ["", f"  {toplevel} {INSTANCE} ("
              + ", ".join(f".{name}({name})" for name, _, _ in names) + ");"]
    if sdf is not None:
        sdf = Path(sdf).resolve()
        if '"' in str(sdf) or "\\" in str(sdf):
            raise IcarusError(f"{sdf}: the path cannot go into a Verilog string")
        lines += ["", "  initial begin",
                  f'    $sdf_annotate("{sdf}", {INSTANCE});',
                  f'    $display("{ANNOTATED} {sdf.name}");',
                  "  end"]
    lines.append("endmodule")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def compiler_faults(log, kit):
    """Compiler messages other than the kit's known ones."""
    kit_prefixes = tuple(str(path) for path in kit)
    faults = []
    for line in log.splitlines():
        if not COMPILER_MESSAGE.search(line):
            continue
        if line.startswith(kit_prefixes) and any(known in line for known in KIT_WARNINGS):
            continue
        faults.append(line)
    return faults


def sdf_messages(log):
    return [line.strip() for line in log.splitlines() if SDF_MESSAGE.search(line)]


def message_kinds(messages):
    """Each kind of SDF message with its count, the file and line number taken out."""
    kinds = {}
    for message in messages:
        kind = re.sub(r"^(SDF \w+): \S+?:\d+: ", r"\1: ", message)
        kinds[kind] = kinds.get(kind, 0) + 1
    return [f"{count} x {kind}" for kind, count in sorted(kinds.items(), key=lambda item: -item[1])]


def build(netlist, toplevel, folder, sdf=None, corner="tt", sources=()):
    """Compile a netlist with the kit's and the project's models; returns the cocotb runner."""
    from cocotb_tools.runner import get_runner

    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise IcarusError(f"{tool} is not on PATH")
    if corner not in CORNER_DEFINES:
        raise IcarusError(f"unknown corner {corner}; the corners are {', '.join(CORNER_DEFINES)}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise IcarusError(f"{netlist}: netlist not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    if sdf is not None and not Path(sdf).is_file():
        raise IcarusError(f"{sdf}: SDF not found")
    kit = kit_models()
    top = top_module(netlist, toplevel, folder / f"{toplevel}{TOP_SUFFIX}.v", sdf)
    files = [top, netlist, *project_models(), *kit, *map(Path, sources)]

    print(f"icarus: compiling {netlist.name} at {corner} with {' '.join(BUILD_ARGS)}"
          + (f", annotating {Path(sdf).name}" if sdf is not None else ", without SDF"), flush=True)
    runner = get_runner("icarus")
    log = folder / "build.log"
    try:
        runner.build(sources=files, hdl_toplevel=toplevel + TOP_SUFFIX, build_args=BUILD_ARGS,
                     defines=CORNER_DEFINES[corner], build_dir=folder / "build",
                     timescale=("1ns", "1ps"), always=True, log_file=log)
    except (RuntimeError, SystemExit) as error:
        text = log.read_text() if log.is_file() else ""
        raise IcarusError(f"iverilog failed: {error}\n{text[-3000:]}") from None
    faults = compiler_faults(log.read_text(), kit)
    if faults:
        raise IcarusError("iverilog warned on the design:\n" + "\n".join(faults[:20]))
    return runner


@contextmanager
def time_limit(seconds):
    """Run the simulator under timeout(1), because a zero-delay loop never returns to cocotb."""
    before = os.environ.get("SIM_CMD_PREFIX")
    if seconds:
        # line-buffer vvp so that its SDF messages reach the log even when it is stopped
        prefix = ["timeout", str(int(seconds))]
        if shutil.which("stdbuf"):
            prefix += ["stdbuf", "-oL", "-eL"]
        os.environ["SIM_CMD_PREFIX"] = " ".join(prefix)
    try:
        yield
    finally:
        if before is None:
            os.environ.pop("SIM_CMD_PREFIX", None)
        else:
            os.environ["SIM_CMD_PREFIX"] = before


def verdicts(results):
    """{test: (status, message)} from cocotb's results file."""
    found = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        status, message = "pass", ""
        for kind in ("failure", "error", "skipped"):
            element = case.find(kind)
            if element is not None:
                status, message = kind, element.get("message", "")
        found[case.get("name")] = (status, message)
    return found


def run(runner, test_module, toplevel, folder, sdf=None, extra_env=None, seed=1, seconds=600):
    """Run a cocotb module; fails on every SDF message of Icarus. Returns the verdicts."""
    folder = Path(folder)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    log = folder / "sim.log"
    print(f"icarus: running {test_module} on {toplevel}", flush=True)

    # -sdf-warn makes Icarus report the SDF entries that it ignores as well
    ended = "normally"
    with time_limit(seconds):
        try:
            runner.test(test_module=test_module, hdl_toplevel=toplevel + TOP_SUFFIX,
                        build_dir=folder / "build",
                        test_dir=folder, results_xml=str(results), seed=seed,
                        plusargs=["-sdf-warn"], extra_env=dict(extra_env or {}), log_file=log)
        except (RuntimeError, SystemExit) as stop:
            ended = f"with {stop}"
            if "124" in str(stop):
                ended += f", stopped after {seconds} s"
            print(f"icarus: the run ended {ended}", flush=True)
    text = log.read_text() if log.is_file() else ""
    for line in text.splitlines():
        if f"cocotb.{toplevel}" in line or "cocotb.regression" in line or SDF_MESSAGE.search(line):
            print(f"icarus: {line.strip()}", flush=True)

    messages = sdf_messages(text)
    if messages:
        raise IcarusError(f"Icarus printed {len(messages)} SDF messages, "
                          + ", ".join(message_kinds(messages)) + ", the first:\n"
                          + "\n".join(messages[:10]))
    if not results.is_file():
        raise IcarusError(f"the simulation ended {ended} and left no results; the end of its log:\n"
                          f"{text[-3000:]}")
    if sdf is not None:
        stamps = [line for line in text.splitlines() if line.startswith(ANNOTATED)]
        if len(stamps) != 1:
            raise IcarusError(f"the SDF annotation ran {len(stamps)} times, not once")
    found = verdicts(results)
    print(f"icarus: verdicts {found}", flush=True)
    return found


def simulate(netlist, toplevel, test_module, folder, sdf=None, corner="tt", extra_env=None,
             sources=(), seed=1, seconds=600):
    """Compile and run in one call; returns the verdicts."""
    runner = build(netlist, toplevel, folder, sdf=sdf, corner=corner, sources=sources)
    return run(runner, test_module, toplevel, folder, sdf=sdf, extra_env=extra_env, seed=seed,
               seconds=seconds)
