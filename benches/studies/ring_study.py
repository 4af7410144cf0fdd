# Ring study decks on extracted stages

import datetime
import hashlib
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
KIT = "ihp-sg13g2"
EXTRACTED = ROOT / "build" / "extracted"
SPEF = ROOT / "build" / "block" / "results" / KIT / "fr_trng" / "base" / "6_final.spef"

STAGES = 16
RELEASE = 1e-9
EDGE = 20e-12
FIRST_RISE, LAST_RISE = 33, 49
STEP = 10e-12
TAP_LOAD = 5e-15
TIMEOUT = 3600

# ring bench on the extracted block, signoff run of 2026-12-22
BENCH_MHZ = {"tt": 1604.1, "ss": 995.6}


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    period: float


# The period is a first guess that sets the stop time of a run.
CORNERS = {"tt": Corner("tt", 1.2, 25, 0.65e-9), "ss": Corner("ss", 1.08, 125, 1.05e-9)}

CELLS = {"plain": "fr_strs_1", "reset": "fr_strsr_1", "set": "fr_strss_1"}
CONTROLS = {"plain": None, "reset": "RESET_B", "set": "SET_B"}
RAILS = ("VDD", "VSS")


class StudyError(RuntimeError):
    pass


def say(message):
    print(message, flush=True)


# sizes by role, in um for fr_strs_1

def um(value):
    """Width with two decimals, or three where the grid needs them."""
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


@dataclass(frozen=True)
class Sizes:
    input_n: float = 0.60
    input_p: float = 0.90
    network_n: float = 0.73
    network_p: float = 1.01
    output_n: float = 0.60
    output_p: float = 0.92

    def pair(self, role):
        return f"{um(getattr(self, role + '_n'))}/{um(getattr(self, role + '_p'))}"

    def label(self):
        return f"in {self.pair('input')} net {self.pair('network')} out {self.pair('output')}"


TODAY = Sizes()
GRID = 0.005


def on_grid(value):
    return round(round(value / GRID) * GRID, 3)


def scaled(input_factor=1.0, network_factor=1.0, output_factor=1.0, base=TODAY):
    return Sizes(on_grid(base.input_n * input_factor), on_grid(base.input_p * input_factor),
                 on_grid(base.network_n * network_factor), on_grid(base.network_p * network_factor),
                 on_grid(base.output_n * output_factor), on_grid(base.output_p * output_factor))


# extracted stage netlists

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
GEOMETRY = ("w", "as", "ad", "ps", "pd")


def si(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise StudyError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict
    role: str = ""

    @property
    def polarity(self):
        return "p" if "pmos" in self.model else "n"

    @property
    def width(self):
        return si(self.params["w"]) * 1e6


@dataclass
class Stage:
    kind: str
    cell: str
    ports: list
    devices: list
    capacitors: list
    x: str
    rb: str


def read_stage(kind, folder=EXTRACTED):
    cell = CELLS[kind]
    path = folder / f"{cell}.spice"
    if not path.is_file():
        raise StudyError(f"{path} is missing; run 'make extract'")
    ports, devices, capacitors = None, [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            params = dict(word.split("=", 1) for word in words[6:])
            devices.append(Device(words[0], *words[1:6], params))
        elif words[0][0] in "Cc":
            capacitors.append(words[:4])
        elif words[0].lower() != ".ends":
            raise StudyError(f"{path}: unexpected line '{line}'")
    stage = Stage(kind, cell, ports, devices, capacitors, "", "")
    classify(stage)
    return stage


def classify(stage):
    """Give every device its role from its connections alone."""
    control = CONTROLS[stage.kind]
    devices = stage.devices

    def other(device, net):
        return device.source if device.drain == net else device.drain

    # input inverter: gate on R, its output is rb
    for device in devices:
        if device.gate == "R":
            device.role = "input"
    outputs = {device.drain if device.source in RAILS else device.source
               for device in devices if device.role == "input"}
    if len(outputs) != 1:
        raise StudyError(f"{stage.cell}: the R inverter drives {sorted(outputs)}")
    stage.rb = outputs.pop()

    # output stage: drain or source on Q, gate not on the control
    for device in devices:
        if "Q" in (device.drain, device.source) and device.gate != control:
            device.role = "output"
    gates = {device.gate for device in devices if device.role == "output"}
    if len(gates) != 1:
        raise StudyError(f"{stage.cell}: the output stage has gates {sorted(gates)}")
    stage.x = gates.pop()

    # control devices, and in a set stage the NMOS in series with the output NMOS
    inner = {other(device, "Q") for device in devices if device.role == "output"} - set(RAILS)
    for device in devices:
        if control and device.gate == control:
            device.role = "series" if {device.drain, device.source} & inner else "control"

    # network: every other device, gated by F, rb or Q
    for device in devices:
        if not device.role and device.gate in ("F", stage.rb, "Q"):
            device.role = "network"

    loose = [device.name for device in devices if not device.role]
    counts = {(role, polarity): sum(1 for device in devices if (device.role, device.polarity) == (role, polarity))
              for role in ("input", "network") for polarity in "np"}
    expected = {("input", "n"): 1, ("input", "p"): 1, ("network", "n"): 5, ("network", "p"): 5}
    if loose or counts != expected:
        raise StudyError(f"{stage.cell}: roles do not add up (unassigned {loose}, counts {counts})")


def role_widths(stage):
    """Total width in um of each role and polarity."""
    totals = {}
    for device in stage.devices:
        key = (device.role, device.polarity)
        totals[key] = totals.get(key, 0.0) + device.width
    return totals


def factor(device, sizes):
    if device.role in ("input", "network", "output"):
        attribute = f"{device.role}_{device.polarity}"
        return getattr(sizes, attribute) / getattr(TODAY, attribute)
    if device.role == "series":
        return sizes.output_n / TODAY.output_n
    return 1.0


def number(value):
    return f"{value:.6g}"


def subckt(stage, sizes, name, variant=False):
    """Text of the stage at these sizes; a variant drops the R inverter and brings X out."""
    rename = {}
    ports = list(stage.ports)
    if variant:
        rename = {stage.rb: "RB", stage.x: "X"}
        ports = ["F", "RB"] + [port for port in ports if port not in ("F", "R", "Q") + RAILS] + ["Q", "X", *RAILS]

    def net(name):
        return rename.get(name, name)

    lines = [f".subckt {name} {' '.join(ports)}"]
    for device in stage.devices:
        if variant and device.role == "input":
            continue
        scale = factor(device, sizes)
        params = []
        for key, value in device.params.items():
            if key in GEOMETRY and scale != 1.0:
                value = number(si(value) * scale)
            params.append(f"{key}={value}")
        terminals = " ".join(net(terminal) for terminal in (device.drain, device.gate, device.source, device.body))
        lines.append(f"{device.name} {terminals} {device.model} {' '.join(params)}")
    for label, first, second, value in stage.capacitors:
        # The R pin's own wiring goes with the inverter in the variant.
        if variant and "R" in (first, second):
            continue
        lines.append(f"{label} {net(first)} {net(second)} {value}")
    lines.append(f".ends {name}")
    return "\n".join(lines), ports


# routed wire load of the ring nets

def ring_loads(path=SPEF):
    """Total capacitance of ring[0] to ring[15] in F, from the block's SPEF."""
    sys.path.insert(0, str(ROOT))
    from fickle_ring.ringestimate import EstimateError, wire_capacitance

    try:
        totals = wire_capacitance(path)
    except EstimateError as error:
        raise StudyError(f"{error}; run 'make block'") from None
    missing = [index for index in range(STAGES) if f"ring[{index}]" not in totals]
    if missing:
        raise StudyError(f"{path}: no ring nets {missing}")
    return [totals[f"ring[{index}]"] * 1e-12 for index in range(STAGES)]


def ring_net_capacitance(kinds=None):
    """Mean capacitance on a ring net, in F: Magic's in the extracted block, and the study ring's.

    The study ring's figure is the SPEF wire load plus the extracted capacitance of the cell pins
    on the net (Q of stage i, F of stage i + 1, R of stage i - 1).
    """
    kinds = kinds or FR_TRNG_KINDS
    path = EXTRACTED / "fr_trng.spice"
    if not path.is_file():
        raise StudyError(f"{path} is missing; run 'signoff extract signoff/fickle_ring.toml fr_trng'")
    block = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            block += si(words[3]) * sum(bool(re.fullmatch(r"ring_\d+", net)) for net in words[1:3])
    stages = {kind: read_stage(kind) for kind in set(kinds)}

    def pin(kind, name):
        return sum(si(value) for _, first, second, value in stages[kind].capacitors if name in (first, second))

    loads = ring_loads()
    study = sum(loads[index] + pin(kinds[index], "Q") + pin(kinds[(index + 1) % STAGES], "F")
                + pin(kinds[index - 1], "R") for index in range(STAGES))
    return block / STAGES, study / STAGES


# ring states under reset

FR_TRNG_KINDS = tuple("set" if index % 4 == 0 else "reset" if index % 4 == 2 else "plain"
                      for index in range(STAGES))


def runs_pattern(runs):
    """Held pattern from run lengths, starting with a run of ones at stage 0."""
    pattern = []
    for index, length in enumerate(runs):
        pattern += [1 - index % 2] * length
    if len(pattern) != STAGES or len(runs) % 2:
        raise StudyError(f"runs {runs} do not fill {STAGES} stages with an even token count")
    return tuple(pattern)


def kinds_for(pattern):
    """Set and reset every stage except the last of each run of two or more."""
    kinds = []
    for index, value in enumerate(pattern):
        before, after = pattern[index - 1], pattern[(index + 1) % STAGES]
        if before == value != after:
            kinds.append("plain")
        else:
            kinds.append("set" if value else "reset")
    return tuple(kinds)


def tokens(pattern):
    return sum(pattern[index] != pattern[(index + 1) % STAGES] for index in range(STAGES))


def settle(kinds):
    """Held state of a ring under reset in three-valued logic, None for unknown."""
    state = [None] * STAGES
    for _ in range(2 * STAGES):
        new = []
        for index, kind in enumerate(kinds):
            if kind != "plain":
                new.append(1 if kind == "set" else 0)
                continue
            forward, reverse = state[index - 1], state[(index + 1) % STAGES]
            if forward is not None and reverse is not None and forward != reverse:
                new.append(forward)
            else:
                new.append(state[index])
        state = new
    return tuple(state)


# decks

@dataclass(frozen=True)
class Ring:
    """One study ring: stage kinds, sizes and loads."""
    kinds: tuple = FR_TRNG_KINDS
    sizes: Sizes = TODAY
    variant: bool = False
    x_load: float | None = None
    start: tuple | None = None

    def held(self):
        state = settle(self.kinds)
        if None in state:
            raise StudyError(f"stages {[i for i, v in enumerate(state) if v is None]} are not set under reset")
        return state

    def period_guess(self, corner):
        count = tokens(self.held())
        return corner.period * max(8 / count, 8 / (STAGES - count))


def deck(ring, corner, loads, pdk_root, stop, timed=True):
    stages = {kind: read_stage(kind) for kind in set(ring.kinds)}
    held = ring.held()
    suffix = "v" if ring.variant else "s"
    lines = [
        f"* study ring {''.join(map(str, held))}, {corner.name}, step {STEP * 1e12:g} ps, {ring.sizes.label()}"
        + (", variant" if ring.variant else ""),
        f".lib {pdk_root / KIT / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} mos_{corner.name}",
        f".include {pdk_root / KIT / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}",
        ".options klu",
        f".temp {corner.temp:g}",
        "",
    ]
    ports = {}
    for kind, stage in sorted(stages.items()):
        text, ports[kind] = subckt(stage, ring.sizes, f"{stage.cell}_{suffix}", ring.variant)
        lines += [text, ""]

    lines += [
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        f"vreset ring_reset_b 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + EDGE:g} {corner.vdd:g})",
        "",
    ]
    for index, kind in enumerate(ring.kinds):
        nets = {"F": f"q{(index - 1) % STAGES}", "R": f"q{(index + 1) % STAGES}", "Q": f"q{index}",
                "RB": f"x{(index + 1) % STAGES}", "X": f"x{index}", "RESET_B": "ring_reset_b",
                "SET_B": "ring_reset_b", "VDD": "vdd", "VSS": "vss"}
        cell = f"{CELLS[kind]}_{suffix}"
        lines.append(f"xs{index} {' '.join(nets[port] for port in ports[kind])} {cell}")
        lines.append(f"cq{index} q{index} 0 {number(loads[index])}")
        if ring.variant:
            lines.append(f"cx{index} x{index} 0 {number(loads[index] if ring.x_load is None else ring.x_load)}")

    # Hold the Q nets at the start pattern for the operating point only. A variant set stage
    # leaves its X free, so the plain stage before it and the set stage form a loop whose
    # operating point can rest at an unstable balance near vdd/2, which a noiseless transient
    # never leaves. The check at 0.9 ns shows that the held state then keeps itself.
    if ring.variant or ring.start:
        start = ring.start or held
        lines.append(".ic " + " ".join(f"v(q{index})={corner.vdd * value:g}" for index, value in enumerate(start)))

    probes = ["v(tap)"] + [f"v(q{index})" for index in range(STAGES)]
    lines += [
        "",
        "xtap_inv tap_b q0 vdd vss sg13g2_inv_1",
        "xtap_buf tap tap_b vdd vss sg13g2_buf_1",
        f"ctap tap 0 {number(TAP_LOAD)}",
        "",
        f".save {' '.join(probes)}",
        f".tran {STEP:g} {stop:.4g} 0 {STEP:g}",
        ".control",
        "set num_threads=1",
        "run",
    ]
    if timed:
        lines += [f"meas tran rise{count} when v(tap)={corner.vdd / 2:g} rise={count}"
                  for count in range(FIRST_RISE, LAST_RISE + 1)]
    lines += [f"meas tran held{index} find v(q{index}) at={RELEASE * 0.9:g}" for index in range(STAGES)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", held


# ngspice

VALUE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
FATAL = re.compile(r"\berror\b|aborted|too small", re.I)


@dataclass
class Result:
    mhz: float
    mode: float
    periods: list
    cpu: float
    stop: float
    stepped: bool
    runs: int
    date: str = ""


def deck_key(text):
    """Key of a deck's results, blind to its comment lines."""
    body = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    return hashlib.sha1(body.encode()).hexdigest()[:16]


class Runner:
    """Worker folders, each with the kit's .spiceinit, and the results of earlier decks."""

    def __init__(self, run_dir, workers, reuse=False):
        self.pdk_root = Path(os.environ.get("PDK_ROOT", ""))
        spiceinit = self.pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
        if not spiceinit.is_file():
            raise StudyError(f"no {KIT} under PDK_ROOT '{self.pdk_root}'")
        self.loads = ring_loads()
        self.run_dir = Path(run_dir)
        self.reuse = reuse
        self.workers = workers
        self.folders = queue.Queue()
        for worker in range(workers):
            folder = self.run_dir / f"worker{worker}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(spiceinit, folder / ".spiceinit")
            self.folders.put(folder)
        self.cache = self.run_dir / "results"
        self.cache.mkdir(parents=True, exist_ok=True)

    def ngspice(self, text, name):
        folder = self.folders.get()
        try:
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
            trouble = [line for line in log.splitlines()
                       if FATAL.search(line) and "gmin stepping" not in line]
            if run.returncode != 0 or trouble:
                raise StudyError(f"{folder / name}.sp: ngspice stopped, see {name}.log")
            user, system = (float(word) for word in (folder / f"{name}.time").read_text().split()[-2:])
        finally:
            self.folders.put(folder)
        return log, user + system

    def measure(self, ring, corner_name, name):
        corner = CORNERS[corner_name]
        stop = RELEASE + (LAST_RISE + 2) * ring.period_guess(corner) * 1.25
        cpu, runs = 0.0, 0
        for _ in range(3):
            text, held = deck(ring, corner, self.loads, self.pdk_root, stop)
            digest = deck_key(text)
            cached = self.cache / f"{digest}.json"
            if self.reuse and cached.is_file():
                stored = json.loads(cached.read_text())
                stored.setdefault("date", datetime.date.fromtimestamp(cached.stat().st_mtime).isoformat())
                return Result(**stored)
            say(f"  run {name} at {corner_name}, {stop * 1e9:.0f} ns")
            log, seconds = self.ngspice(text, f"{name}_{corner_name}")
            cpu += seconds
            runs += 1
            found = {key: float(value) for key, value in VALUE.findall(log)}
            got = tuple(int(found[f"held{index}"] > corner.vdd / 2) for index in range(STAGES))
            if got != held:
                raise StudyError(f"{name} at {corner_name}: ring holds {''.join(map(str, got))} under reset, "
                                 f"not {''.join(map(str, held))}")
            rises = [found.get(f"rise{count}") for count in range(FIRST_RISE, LAST_RISE + 1)]
            if None not in rises:
                break
            # too few edges by the stop time: run once more for longer
            stop *= 1.6
        else:
            raise StudyError(f"{name} at {corner_name}: fewer than {LAST_RISE} tap edges by {stop * 1e9:.0f} ns")
        periods = [(later - earlier) * 1e12 for earlier, later in zip(rises, rises[1:])]
        result = Result(mhz=(LAST_RISE - FIRST_RISE) / (rises[-1] - rises[0]) / 1e6,
                        mode=max(periods) / min(periods), periods=periods, cpu=cpu, stop=stop,
                        stepped="source stepping" in log.lower(), runs=runs, date=today())
        cached.write_text(json.dumps(asdict(result)))
        say(f"  done {name} at {corner_name}: {result.mhz:.1f} MHz, mode {result.mode:.2f}, {cpu:.1f} s CPU")
        return result

    def held_state(self, ring, corner_name, name):
        """Run the reset alone; returns the pattern held at 0.9 ns and the CPU time."""
        corner = CORNERS[corner_name]
        text, _ = deck(ring, corner, self.loads, self.pdk_root, RELEASE, timed=False)
        say(f"  run {name} at {corner_name}, reset only")
        log, seconds = self.ngspice(text, f"{name}_{corner_name}")
        found = {key: float(value) for key, value in VALUE.findall(log)}
        held = tuple(int(found[f"held{index}"] > corner.vdd / 2) for index in range(STAGES))
        say(f"  done {name} at {corner_name}: holds {''.join(map(str, held))}, {seconds:.1f} s CPU")
        return held, seconds

    def measure_all(self, jobs):
        """Run (name, ring, corner) jobs on the workers; returns results by (name, corner)."""
        with ThreadPoolExecutor(self.workers) as pool:
            futures = {(name, corner): pool.submit(self.measure, ring, corner, name) for name, ring, corner in jobs}
            return {key: future.result() for key, future in futures.items()}


# cell widths in sites

SITE = 0.48
EDGE_MARGIN = 0.12
OUTPUT_FINGER = (0.60, 0.92)
CONTROL_FINGER = 0.96
CONTROL_INPUT_P = 1.0


def fingers(total_n, total_p):
    return max(math.ceil(total_n / OUTPUT_FINGER[0] - 1e-9), math.ceil(total_p / OUTPUT_FINGER[1] - 1e-9))


def cell_sites(kind, sizes):
    """Sites of a stage at these sizes from the layout generator, with what no longer fits today's cell.

    Output stages of up to two fingers are drawn by the generator. Each further finger of the
    output stage, the set NMOS or the R inverter adds one gate pitch.
    """
    sys.path.insert(0, str(ROOT))
    from fickle_ring import celement
    from fickle_ring.layout import Cell

    template = tomllib.loads((ROOT / "template" / "template.toml").read_text())
    stage = read_stage(kind)
    widths = role_widths(stage)
    out_n = widths["output", "n"] * sizes.output_n / TODAY.output_n
    out_p = widths["output", "p"] * sizes.output_p / TODAY.output_p
    count = fingers(out_n, out_p)
    drawn = min(max(count, 1 if kind == "plain" else 2), 2)
    notes = []
    extra = 0

    cell = Cell(stage.cell, template, 40)
    if kind == "plain":
        input_limit = (0.96, 1.24)
        left = celement.input_inverter(cell, 0.12, min(sizes.input_n, input_limit[0]),
                                       min(sizes.input_p, input_limit[1]))["right"]
    else:
        input_limit = (CONTROL_FINGER, CONTROL_INPUT_P)
        left = celement.control_stage(cell, 0.12, CONTROL_FINGER, 0.3, fingers=2,
                                      inverter=(min(sizes.input_n, CONTROL_FINGER),
                                                min(sizes.input_p, CONTROL_INPUT_P)))["right"]
    input_fingers = max(math.ceil(sizes.input_n / input_limit[0] - 1e-9),
                        math.ceil(sizes.input_p / input_limit[1] - 1e-9))
    if input_fingers > 1:
        notes.append(f"R inverter of {input_fingers} fingers")
        extra += input_fingers - 1
    start = round(left + celement.ACTIV_SPACE, 3)
    if drawn == 1:
        right = celement.draw(cell, start, sizes.network_n, sizes.network_p,
                              on_grid(out_n), on_grid(out_p))["right"]
    else:
        core = celement.draw(cell, start, sizes.network_n, sizes.network_p, 0, 0,
                             reset=kind == "reset", output=False)
        finger_n = on_grid(out_n / drawn) if count <= 2 else OUTPUT_FINGER[0]
        finger_p = on_grid(out_p / drawn) if count <= 2 else OUTPUT_FINGER[1]
        right = celement.output_stage(cell, core, finger_n, finger_p)["right"]
    if count > (1 if kind == "plain" else 2):
        notes.append(f"output stage of {count} fingers")
    extra += max(count - 2, 0)
    if kind == "set":
        series = widths["series", "n"] * sizes.output_n / TODAY.output_n
        series_fingers = math.ceil(series / CONTROL_FINGER - 1e-9)
        if series_fingers > 2:
            notes.append(f"set NMOS of {series_fingers} fingers")
            extra += series_fingers - 2
    right += extra * celement.PITCH
    return math.ceil((right + EDGE_MARGIN) / SITE - 1e-9), notes


def ring_sites(sizes):
    """Sites of the three stages, and whether any needs a wider cell than today."""
    sites, notes = {}, {}
    for kind in ("plain", "reset", "set"):
        sites[kind], notes[kind] = cell_sites(kind, sizes)
    return sites, notes


# reports

def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def today():
    return datetime.date.today().isoformat()


def listing(items):
    """Items joined with commas and a last "and"."""
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def run_dates(dates):
    """The day of the runs, or the first and last day."""
    dates = sorted(set(dates))
    return dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"


def ngspice_version():
    run = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", run.stdout)
    return match.group(1) if match else "unknown"
