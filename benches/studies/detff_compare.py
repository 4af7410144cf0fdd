#!/usr/bin/env python3
# fr_detff_1 beside the kit's forms

import argparse
import math
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from fickle_ring.kitref import KitrefError, group, interpolate, read_liberty, unquote  # noqa: E402

KIT = "ihp-sg13g2"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OWN_LIBERTY = ROOT / "lib" / "fickle_ring_tt.lib"
OWN_NETLIST = ROOT / "build" / "extracted" / "fr_detff_1.spice"
VDD = 1.2
TEMP = 25

# grid point of the comparison, ns and pF; constraints at the first point of the 4x4 grid
SLEW = 0.0966
LOAD = 0.0234
CONSTRAINT_SLEW = 0.0186

# energy run: fixed bit sequence, one bit every BIT_NS, the first WARM bits not counted
SEED = 1
BITS = 40
WARM = 8
BIT_NS = 2.0
TIMEOUT = 600
AGREEMENT = 0.25

FORMS = ("fr_detff_1", "kit latches and mux", "sg13g2_dfrbpq_1")


class CompareError(RuntimeError):
    pass


# Liberty figures

def table_value(table, library, x, y=None):
    values = [[float(v) for v in row] for row in table.get_array("values").tolist()]
    name = table.args[0] if table.args else None
    templates = (library.get_groups("lu_table_template", name)
                 or library.get_groups("power_lut_template", name))
    if not templates:
        raise CompareError(f"no table template {name}")
    source = table if table.get("index_1") is not None else templates[0]
    index_1 = [float(v) for v in source.get_array("index_1").flatten()]
    if y is None:
        if len(values) != 1:
            raise CompareError(f"table {name} is not one-dimensional")
        return interpolate(index_1, [0.0, 1.0], [[v, v] for v in values[0]], x, 0.0)
    source = table if table.get("index_2") is not None else templates[0]
    index_2 = [float(v) for v in source.get_array("index_2").flatten()]
    return interpolate(index_1, index_2, values, x, y)


class Cells:
    def __init__(self, path):
        self.path = path
        self.library = read_liberty(path)

    def pin(self, cell, pin):
        return group(group(self.library, "cell", cell, self.path), "pin", pin, f"{self.path}: {cell}")

    def area(self, cell):
        return float(group(self.library, "cell", cell, self.path)["area"])

    def capacitance(self, cell, pin):
        return float(self.pin(cell, pin)["capacitance"])

    def timings(self, cell, pin, related, kind, when=None):
        found = [t for t in self.pin(cell, pin).get_groups("timing")
                 if unquote(t.get("related_pin", "")) == related
                 and unquote(t.get("timing_type", "combinational")) == kind
                 and (when is None or unquote(t.get("when", "")) == when)]
        if len(found) != 1:
            raise CompareError(f"{self.path}: {cell} {pin} from {related} {kind} {when or ''}: "
                               f"{len(found)} timing groups")
        return found[0]

    def delay(self, cell, pin, related, kind, edge, when=None):
        timing = self.timings(cell, pin, related, kind, when)
        return table_value(timing.get_groups(f"cell_{edge}")[0], self.library, SLEW, LOAD)

    def constraint(self, cell, related, kind):
        timing = self.timings(cell, "D", related, kind)
        return max(table_value(timing.get_groups(f"{edge}_constraint")[0], self.library,
                               CONSTRAINT_SLEW, CONSTRAINT_SLEW) for edge in ("rise", "fall"))


def liberty_figures(own, kit):
    """CLK-to-Q, setup, hold, capacitances and area of each form, in ns, pF and um2."""
    figures = {}

    # fr_detff_1
    figures["fr_detff_1"] = {
        "clk_q_rise": max(own.delay("fr_detff_1", "Q", "CLK", "rising_edge", e) for e in ("rise", "fall")),
        "clk_q_fall": max(own.delay("fr_detff_1", "Q", "CLK", "falling_edge", e) for e in ("rise", "fall")),
        "setup_rise": own.constraint("fr_detff_1", "CLK", "setup_rising"),
        "setup_fall": own.constraint("fr_detff_1", "CLK", "setup_falling"),
        "hold_rise": own.constraint("fr_detff_1", "CLK", "hold_rising"),
        "hold_fall": own.constraint("fr_detff_1", "CLK", "hold_falling"),
        "clk_cap": own.capacitance("fr_detff_1", "CLK"),
        "d_cap": own.capacitance("fr_detff_1", "D"),
        "area": own.area("fr_detff_1"),
        "bits_per_cycle": 2,
    }

    # latches and mux: the mux's S is CLK, A1 the low latch and A0 the high latch
    mux = "sg13g2_mux2_1"
    rising = max(kit.delay(mux, "X", "S", "combinational", "rise", "(!A0 * A1)"),
                 kit.delay(mux, "X", "S", "combinational", "fall", "(A0 * !A1)"))
    falling = max(kit.delay(mux, "X", "S", "combinational", "fall", "(!A0 * A1)"),
                  kit.delay(mux, "X", "S", "combinational", "rise", "(A0 * !A1)"))
    figures["kit latches and mux"] = {
        "clk_q_rise": rising,
        "clk_q_fall": falling,
        "setup_rise": kit.constraint("sg13g2_dllrq_1", "GATE_N", "setup_rising"),
        "setup_fall": kit.constraint("sg13g2_dlhq_1", "GATE", "setup_falling"),
        "hold_rise": kit.constraint("sg13g2_dllrq_1", "GATE_N", "hold_rising"),
        "hold_fall": kit.constraint("sg13g2_dlhq_1", "GATE", "hold_falling"),
        "clk_cap": (kit.capacitance("sg13g2_dlhq_1", "GATE") + kit.capacitance("sg13g2_dllrq_1", "GATE_N")
                    + kit.capacitance(mux, "S")),
        "d_cap": kit.capacitance("sg13g2_dlhq_1", "D") + kit.capacitance("sg13g2_dllrq_1", "D"),
        "area": kit.area("sg13g2_dlhq_1") + kit.area("sg13g2_dllrq_1") + kit.area(mux),
        "bits_per_cycle": 2,
    }

    # single-edge flip-flop at twice the clock rate
    flop = "sg13g2_dfrbpq_1"
    figures[flop] = {
        "clk_q_rise": max(kit.delay(flop, "Q", "CLK", "rising_edge", e) for e in ("rise", "fall")),
        "clk_q_fall": None,
        "setup_rise": kit.constraint(flop, "CLK", "setup_rising"),
        "setup_fall": None,
        "hold_rise": kit.constraint(flop, "CLK", "hold_rising"),
        "hold_fall": None,
        "clk_cap": kit.capacitance(flop, "CLK"),
        "d_cap": kit.capacitance(flop, "D"),
        "area": kit.area(flop),
        "bits_per_cycle": 1,
    }
    return figures


def liberty_energy(own):
    """fr_detff_1's internal energy a random bit from its Liberty, in pJ.

    Half the edges move Q (the Q tables), half leave it (the CLK pin's quiet edges), and D
    moves on half the bits (the D pin's energy, rise and fall alike).
    """
    cell = "fr_detff_1"
    q_power = [g for g in own.pin(cell, "Q").get_groups("internal_power")
               if unquote(g.get("related_pin", "")) == "CLK"]
    if len(q_power) != 1:
        raise CompareError(f"{cell}: {len(q_power)} internal_power groups of Q from CLK")
    moving = sum(table_value(q_power[0].get_groups(f"{edge}_power")[0], own.library, SLEW, LOAD)
                 for edge in ("rise", "fall")) / 2
    quiet_group = own.pin(cell, "CLK").get_groups("internal_power")[0]
    quiet = sum(table_value(quiet_group.get_groups(f"{edge}_power")[0], own.library, SLEW)
                for edge in ("rise", "fall")) / 2
    data_group = own.pin(cell, "D").get_groups("internal_power")[0]
    data = sum(table_value(data_group.get_groups(f"{edge}_power")[0], own.library, SLEW)
               for edge in ("rise", "fall")) / 2
    return 0.5 * moving + 0.5 * quiet + 0.5 * data


# energy runs

def ramp(times, levels, slew_ns):
    """PWL points of a signal that moves to each level at each time with a 20 to 80 % slew."""
    full = slew_ns / 0.6
    points = [(0.0, levels[0])]
    for time, level in zip(times, levels):
        if level != points[-1][1]:
            points += [(time - full / 2, points[-1][1]), (time + full / 2, level)]
    return " ".join(f"{t:.4f}n {v * VDD:g}" for t, v in points)


def stimulus(bits_per_cycle):
    """Bit sequence, D and CLK waveforms and the sampling edge times in ns."""
    generator = random.Random(SEED)
    bits = [generator.randint(0, 1) for _ in range(BITS)]
    edges = [(k + 1) * BIT_NS for k in range(BITS)]
    data_times = [edge - BIT_NS / 2 for edge in edges]
    data = ramp(data_times, bits, SLEW)
    if bits_per_cycle == 2:
        clock_levels = [(k + 1) % 2 for k in range(BITS)]
        clock = ramp(edges, clock_levels, SLEW)
    else:
        clock_times, clock_levels = [], []
        for edge in edges:
            clock_times += [edge, edge + BIT_NS / 2]
            clock_levels += [1, 0]
        clock = ramp(clock_times, clock_levels, SLEW)
    return bits, edges, data, clock


def instances(form):
    if form == "fr_detff_1":
        return ["Xdut D CLK Q VDD 0 fr_detff_1"]
    if form == "kit latches and mux":
        return ["Xhigh qh D CLK VDD 0 sg13g2_dlhq_1",
                "Xlow ql D CLK VDD VDD 0 sg13g2_dllrq_1",
                "Xmux Q qh ql CLK VDD 0 sg13g2_mux2_1"]
    return ["Xdut Q CLK D VDD VDD 0 sg13g2_dfrbpq_1"]


def deck(form, pdk_root, bits_per_cycle):
    bits, edges, data, clock = stimulus(bits_per_cycle)
    start, stop = edges[WARM - 1] + BIT_NS / 4, edges[-1] + BIT_NS / 4
    lines = [f"* {form} energy a bit", ".lib cornerMOSlv.lib mos_tt", f".temp {TEMP}",
             f'.include "{Path(pdk_root) / KIT / KIT_SPICE}"']
    if form == "fr_detff_1":
        lines.append(f'.include "{OWN_NETLIST}"')
    lines += [f"Vdd VDD 0 {VDD}", f"Vd D 0 PWL({data})", f"Vclk CLK 0 PWL({clock})",
              *instances(form), f"Cload Q 0 {LOAD * 1e3:g}f",
              f".tran 5p {stop + 0.5:.3f}n", ".control", "run",
              f"meas tran charge integ i(Vdd) from={start:.4f}n to={stop:.4f}n"]
    for k, edge in enumerate(edges):
        lines.append(f"meas tran q{k} find v(Q) at={edge + BIT_NS / 2 - 0.05:.4f}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", bits, start, stop


def run_energy(form, pdk_root, folder, say):
    bits_per_cycle = 1 if form == "sg13g2_dfrbpq_1" else 2
    text, bits, start, stop = deck(form, pdk_root, bits_per_cycle)
    name = re.sub(r"\W+", "_", form)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    say(f"detff compare: running {form} ({BITS} bits)")
    try:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=TIMEOUT, env=dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise CompareError(f"{form}: ngspice ran past {TIMEOUT} s") from None
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M))
    if run.returncode != 0 or "charge" not in found:
        raise CompareError(f"{form}: ngspice gave no charge, see {folder / name}.log")

    # check every sampled bit
    wrong = []
    for k, bit in enumerate(bits):
        if f"q{k}" not in found:
            raise CompareError(f"{form}: no level of Q after edge {k}")
        level = float(found[f"q{k}"]) / VDD
        if abs(level - bit) > 0.1:
            wrong.append(k)
    if wrong:
        raise CompareError(f"{form}: Q missed bits {wrong}")

    # energy from VDD, less the load's CV2 on every rising Q
    counted = bits[WARM - 1:]
    rises = sum(1 for a, b in zip(counted, counted[1:]) if b > a)
    supply = -float(found["charge"]) * VDD * 1e12
    load = rises * LOAD * VDD ** 2
    return {"bits": len(counted) - 1, "rises": rises, "supply_pj": supply, "load_pj": load,
            "internal_pj": (supply - load) / (len(counted) - 1), "window_ns": (start, stop)}


# report

def report(figures, energy, estimate):
    ps = lambda value: "-" if value is None else f"{value * 1e3:.1f}"
    lines = ["# fr_detff_1 beside the kit's forms, generated by benches/studies/detff_compare.py", "",
             f"Timing and capacitance from the tt Liberty files (lib/fickle_ring_tt.lib and the kit's "
             f"sg13g2_stdcell_typ_1p20V_25C.lib), CLK slew {SLEW * 1e3:g} ps, load {LOAD * 1e3:g} fF; "
             f"setup and hold at {CONSTRAINT_SLEW * 1e3:g} ps on D and CLK, the worse of D rising and falling.",
             "The kit form is sg13g2_dlhq_1 and sg13g2_dllrq_1 on D with sg13g2_mux2_1 selected by CLK; "
             "its CLK-to-Q is the mux's S-to-X delay and its setup and hold are the latches' own.",
             f"Energy from ngspice at tt: {BITS} random bits (seed {SEED}), one every {BIT_NS:g} ns, the "
             f"first {WARM} not counted, Q loaded with {LOAD * 1e3:g} fF; the load's CV2 is left out. "
             "The clock pin's share is C(CLK) V2 a clock period, spread over the bits of that period, "
             "so sg13g2_dfrbpq_1 runs its clock at twice the rate.",
             "fr_detff_1 is simulated from its extracted netlist, the kit cells from the kit's schematic "
             "netlists, which carry no wiring capacitance.", ""]
    header = f"{'Figure':<28}" + "".join(f"{form:>22}" for form in FORMS)
    lines += [header, "-" * len(header)]
    rows = [("area (um2)", lambda f, e: f"{f['area']:.2f}"),
            ("CLK rise to Q (ps)", lambda f, e: ps(f["clk_q_rise"])),
            ("CLK fall to Q (ps)", lambda f, e: ps(f["clk_q_fall"])),
            ("setup, CLK rise (ps)", lambda f, e: ps(f["setup_rise"])),
            ("setup, CLK fall (ps)", lambda f, e: ps(f["setup_fall"])),
            ("hold, CLK rise (ps)", lambda f, e: ps(f["hold_rise"])),
            ("hold, CLK fall (ps)", lambda f, e: ps(f["hold_fall"])),
            ("CLK capacitance (fF)", lambda f, e: f"{f['clk_cap'] * 1e3:.2f}"),
            ("D capacitance (fF)", lambda f, e: f"{f['d_cap'] * 1e3:.2f}"),
            ("internal energy a bit (fJ)", lambda f, e: f"{e['internal_pj'] * 1e3:.2f}"),
            ("clock pin a bit (fJ)", lambda f, e: f"{f['clk_cap'] * VDD ** 2 / f['bits_per_cycle'] * 1e3:.2f}"),
            ("energy a bit (fJ)", lambda f, e: f"{(e['internal_pj'] + f['clk_cap'] * VDD ** 2 / f['bits_per_cycle']) * 1e3:.2f}")]
    for label, cell in rows:
        lines.append(f"{label:<28}" + "".join(f"{cell(figures[form], energy[form]):>22}" for form in FORMS))
    own = energy["fr_detff_1"]["internal_pj"]
    lines += ["", f"Check: fr_detff_1's internal energy a bit from its own Liberty tables is "
              f"{estimate * 1e3:.2f} fJ against {own * 1e3:.2f} fJ simulated ({estimate / own:.3f})."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="fr_detff_1 beside the kit's forms")
    parser.add_argument("--out", default=str(HERE / "detff_compare.txt"))
    parser.add_argument("--work", default=str(ROOT / "build" / "studies" / "detff_compare"))
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise CompareError("PDK_ROOT is not set")
        for path in (OWN_LIBERTY, OWN_NETLIST):
            if not path.is_file():
                raise CompareError(f"{path} not found; run 'make liberty'")
        own = Cells(OWN_LIBERTY)
        kit = Cells(Path(pdk_root) / KIT / KIT_LIBERTY)
        figures = liberty_figures(own, kit)
        energy = {form: run_energy(form, pdk_root, Path(args.work), lambda text: print(text, flush=True))
                  for form in FORMS}
        estimate = liberty_energy(own)
        ratio = estimate / energy["fr_detff_1"]["internal_pj"]
        if not math.isfinite(ratio) or abs(ratio - 1) > AGREEMENT:
            raise CompareError(f"the Liberty estimate is {ratio:.3f} of the simulated energy, "
                               f"outside 1 +- {AGREEMENT}")
    except (CompareError, KitrefError) as error:
        print(f"detff compare: {error}", file=sys.stderr)
        return 1
    text = report(figures, energy, estimate)
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
