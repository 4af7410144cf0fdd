#!/usr/bin/env python3
# Ring stage sizing study

import argparse
import json
import math
import sys
import textwrap
from dataclasses import asdict, replace
from pathlib import Path

import ring_study as study
from ring_study import CORNERS, STEP, TODAY, Result, Ring, Sizes, StudyError, say, table

COARSE_INPUT = (0.7, 1.0, 1.3)
COARSE_NETWORK = (0.6, 0.8, 1.0)
COARSE_OUTPUT = (1.0, 1.5, 2.0)
ROUNDS = 2
EVEN_MODE = 1.05
TODAY_SITES = {"plain": 11, "reset": 14, "set": 14}
NETWORK_LIMITS = ((0.35, 0.73), (0.50, 1.01))


def valid(sizes):
    (low_n, high_n), (low_p, high_p) = NETWORK_LIMITS
    return (low_n <= sizes.network_n <= high_n and low_p <= sizes.network_p <= high_p
            and sizes.input_n >= 0.3 and sizes.input_p >= 0.4 and sizes.output_n >= 0.3 and sizes.output_p >= 0.4)


# points

def coarse_points():
    return [study.scaled(i, n, o) for i in COARSE_INPUT for n in COARSE_NETWORK for o in COARSE_OUTPUT]


def fits(sizes):
    sites, _ = study.ring_sites(sizes)
    return all(sites[kind] <= TODAY_SITES[kind] for kind in sites)


def widest_input(best):
    """The point with the widest R inverter that today's set and reset cells hold, at its P over N."""
    scale = min(study.CONTROL_FINGER / best.input_n, study.CONTROL_INPUT_P / best.input_p)

    def down(value):
        return round(math.floor(value / study.GRID + 1e-6) * study.GRID, 3)

    return replace(best, input_n=down(best.input_n * scale), input_p=down(best.input_p * scale))


def fine_points(best, done, keep=valid):
    """One step from the best point in each role, and in each role's P over N."""
    steps = [
        study.scaled(1.25, 1, 1, best), study.scaled(0.8, 1, 1, best),
        study.scaled(1, 1.15, 1, best), study.scaled(1, 0.85, 1, best),
        study.scaled(1, 1, 1.2, best), study.scaled(1, 1, 0.85, best),
        replace(best, input_p=study.on_grid(best.input_p * 1.2)),
        replace(best, input_p=study.on_grid(best.input_p * 0.8)),
        replace(best, network_p=min(study.on_grid(best.network_p * 1.15), NETWORK_LIMITS[1][1])),
        replace(best, network_p=study.on_grid(best.network_p * 0.85)),
        replace(best, output_p=study.on_grid(best.output_p * 1.2)),
        replace(best, output_p=study.on_grid(best.output_p * 0.8)),
    ]
    points = []
    for sizes in steps:
        if valid(sizes) and keep(sizes) and sizes not in done and sizes not in points:
            points.append(sizes)
    return points


def combined_point(best, results, tried, keep=valid):
    """Take every single step that helped at ss without losing tt, all at once.

    Where two steps move the same width, the one with the higher ss frequency wins.
    """
    base = results[best]
    helped = [sizes for sizes in tried if results[sizes]["ss"].mhz > base["ss"].mhz
              and results[sizes]["tt"].mhz >= base["tt"].mhz * 0.995]
    merged = asdict(best)
    for sizes in sorted(helped, key=lambda sizes: results[sizes]["ss"].mhz):
        for key, value in asdict(sizes).items():
            if value != getattr(best, key):
                merged[key] = value
    point = Sizes(**merged)
    return point if point != best and point not in results and valid(point) and keep(point) else None


# choice

def choose(results, floor, keep=lambda sizes, entry: True):
    """Highest ss frequency among the points that keep tt at or above today's."""
    kept = [sizes for sizes, entry in results.items() if entry["tt"].mhz >= floor and keep(sizes, entry)]
    return max(kept, key=lambda sizes: results[sizes]["ss"].mhz) if kept else None


def evenly_spaced(sizes, entry):
    return all(entry[corner].mode < EVEN_MODE for corner in CORNERS)


def run_points(runner, points, stage_name, names):
    jobs = []
    for sizes in points:
        names[sizes] = f"p{len(names):02d}"
        jobs += [(names[sizes], Ring(sizes=sizes), corner) for corner in CORNERS]
    say(f"ring_sizing: {stage_name}, {len(points)} points, {len(jobs)} runs")
    measured = runner.measure_all(jobs)
    return {sizes: {corner: measured[names[sizes], corner] for corner in CORNERS} for sizes in points}


# data

def save(path, points, meta):
    rows = []
    for sizes, entry in points.items():
        rows.append({"name": entry["name"], "stage": entry["stage"], "sizes": asdict(sizes),
                     "sites": entry["sites"], "notes": entry["notes"],
                     **{corner: asdict(entry[corner]) for corner in CORNERS}})
    Path(path).write_text(json.dumps({"meta": meta, "points": rows}, indent=1) + "\n")


def load(path):
    data = json.loads(Path(path).read_text())
    points = {}
    for row in data["points"]:
        sizes = Sizes(**row["sizes"])
        points[sizes] = {"name": row["name"], "stage": row["stage"], "sites": row["sites"],
                         "notes": row["notes"], **{corner: Result(**row[corner]) for corner in CORNERS}}
    return points, data["meta"]


def wider(entry):
    return any(entry["sites"][kind] > TODAY_SITES[kind] for kind in entry["sites"])


# report

def ring_site_count(entry):
    """Sites of the 16 ring stages: 8 plain, 4 reset and 4 set."""
    sites = entry["sites"]
    return 8 * sites["plain"] + 4 * sites["reset"] + 4 * sites["set"]


def sites_text(sites):
    return "/".join(str(sites[kind]) for kind in ("plain", "reset", "set"))


def pattern_text(entry):
    """The groups of short and long periods in the measured window of each corner."""
    parts = []
    for corner in CORNERS:
        periods = entry[corner].periods
        short = [period for period in periods if period < 1.1 * min(periods)]
        long = [period for period in periods if period >= 1.1 * min(periods)]
        if not long:
            parts.append(f"at {corner} all 16 periods are within 10 percent of {sum(short) / len(short):.0f} ps")
            continue
        parts.append(f"at {corner} {len(short)} periods of about {sum(short) / len(short):.0f} ps and "
                     f"{len(long)} of about {sum(long) / len(long):.0f} ps")
    return ("In the measured window of the study ring at today's sizes, " + ", and ".join(parts)
            + ", so it locks into groups of tokens as the extracted block does.")


def last_step(points, chosen):
    """How much the last R inverter step gave, when the choice came from it."""
    if points[chosen]["stage"] != "R inverter":
        return ""
    before = next(sizes for sizes in points if study.scaled(1.25, 1, 1, sizes) == chosen)
    gain = (points[chosen]["ss"].mhz / points[before]["ss"].mhz - 1) * 100
    return (f" The choice comes from the last step of the R inverter, from {before.pair('input')} to "
            f"{chosen.pair('input')}, which gained {gain:.1f} percent at ss.")


def report(path, points, meta, chosen, close, fitting, even):
    today = points[TODAY]
    loads = meta["loads_ff"]

    # bench check
    check = [("corner", "study ring MHz", "mode", "ring bench MHz", "difference", "CPU s")]
    for corner in CORNERS:
        result = today[corner]
        bench = study.BENCH_MHZ[corner]
        check.append((corner, f"{result.mhz:.1f}", f"{result.mode:.2f}", f"{bench:.1f}",
                      f"{(result.mhz / bench - 1) * 100:+.1f}%", f"{result.cpu:.1f}"))

    # every point
    rows = [("point", "stage", "in N/P", "network N/P", "out N/P", "tt MHz", "tt mode", "ss MHz", "ss mode",
             "sites s/r/ss", "wider")]
    for sizes, entry in sorted(points.items(), key=lambda item: item[1]["name"]):
        rows.append((entry["name"], entry["stage"], sizes.pair("input"),
                     sizes.pair("network"), sizes.pair("output"),
                     f"{entry['tt'].mhz:.1f}", f"{entry['tt'].mode:.2f}", f"{entry['ss'].mhz:.1f}",
                     f"{entry['ss'].mode:.2f}", sites_text(entry["sites"]), "yes" if wider(entry) else ""))

    # choice
    choice = [("sizes", "in N/P", "network N/P", "out N/P", "tt MHz", "tt mode", "ss MHz", "ss mode",
               "sites s/r/ss", "ring sites")]
    for label, sizes in (("today", TODAY), ("chosen", chosen), ("smallest within 1% at ss", close),
                         ("best in today's cells", fitting), ("best with even tokens", even)):
        if sizes is None:
            continue
        entry = points[sizes]
        choice.append((label, sizes.pair("input"), sizes.pair("network"), sizes.pair("output"), f"{entry['tt'].mhz:.1f}",
                       f"{entry['tt'].mode:.2f}", f"{entry['ss'].mhz:.1f}", f"{entry['ss'].mode:.2f}",
                       sites_text(entry["sites"]), str(ring_site_count(entry))))
    gain = {corner: (points[chosen][corner].mhz / today[corner].mhz - 1) * 100 for corner in CORNERS}

    notes = [f"{points[sizes]['name']}: " + "; ".join(f"{study.CELLS[kind]} {', '.join(text)}"
                                                      for kind, text in points[sizes]["notes"].items() if text)
             for sizes in dict.fromkeys((chosen, close, fitting, even)) if sizes and any(points[sizes]["notes"].values())]
    cpu = [result.cpu for entry in points.values() for result in (entry["tt"], entry["ss"])]
    rerun = [f"{entry['name']} at {corner}" for entry in points.values() for corner in CORNERS if entry[corner].runs > 1]
    stepped = [f"{entry['name']} at {corner}" for entry in points.values() for corner in CORNERS if entry[corner].stepped]

    paragraphs = {
        "ring": (
            "The study ring is fr_trng's custom ring rebuilt from the extracted cell netlists "
            "(build/extracted/fr_strs_1.spice, fr_strsr_1.spice and fr_strss_1.spice): fr_strss_1 at "
            "stages 0, 4, 8 and 12, fr_strsr_1 at 2, 6, 10 and 14 and fr_strs_1 at the odd stages, stage i "
            "with F = Q(i-1) and R = Q(i+1). Each ring net carries its routed wire capacitance from the "
            f"block's SPEF ({min(loads):.2f} to {max(loads):.2f} fF, mean {sum(loads) / len(loads):.2f} fF) to "
            "ground. Stage 0 drives the kit's sg13g2_inv_1, which drives sg13g2_buf_1 into 5 fF. "
            "ring_reset_b is released at 1 ns with a 20 ps edge, and the frequency is taken on the buffer "
            f"output from rising crossing {study.FIRST_RISE} to {study.LAST_RISE} of vdd/2, 16 periods after 32, "
            "as in the ring bench. The mode is the longest over the shortest of these 16 periods."),
        "check": (
            "The ring bench runs the whole extracted block (build/extracted/fr_trng.spice), with Magic's "
            "coupling capacitance between the ring nets and every other net, and the reference ring "
            "running beside it. Magic puts a mean of "
            f"{meta['net_ff'][0]:.2f} fF on a ring net of the block, against {meta['net_ff'][1]:.2f} fF in the "
            "study ring (the SPEF wire load plus the extracted capacitance of the cell pins on the net), so "
            "the study ring reads fast by a few percent. " + pattern_text(today)),
        "roles": (
            "Each device of the flat extracted netlists gets its role from its connections. A gate on R "
            "makes it the R inverter, whose output net is rb. A drain or source on Q with the gate not on "
            "the control pin makes it the output stage, whose gate net is X. Every other device gated by F, "
            "rb or Q is the network, 5 NMOS and 5 PMOS in every cell. The devices gated by RESET_B or SET_B "
            "are recognised apart. The set NMOS of fr_strss_1 (2 x 0.96 um) carries every fall of Q in "
            "series with the output NMOS, so it is scaled with the output NMOS. The reset NMOS and PMOS of "
            "fr_strsr_1 and the set PMOS of fr_strss_1 conduct only around a reset and are kept at today's "
            "widths. The scale of a device applies to w, as, ad, ps and pd together, and every wire "
            "capacitance inside the cells is kept as extracted."),
        "sizes": (
            "Sizes are given as the widths of fr_strs_1 in um, N/P. The R inverter and the network have "
            "the same widths in all three cells. The output stages of fr_strsr_1 (0.80/1.44, two fingers) "
            "and fr_strss_1 (1.00/1.09, two fingers) are scaled by the same factor as that of fr_strs_1 "
            "(0.60/0.92), so that they keep their margin for the series device."),
        "sites": (
            "Sites are those of fr_strs_1, fr_strsr_1 and fr_strss_1 (s/r/ss). They come from the layout "
            "generator (fickle_ring/celement.py) with the widths of the point, drawing an output stage of "
            "two fingers where one finger is too narrow, and adding one gate pitch (0.51 um) for each "
            "further finger of the output stage, of the set NMOS or of the R inverter, which the generator "
            "cannot draw. The cell edge is 0.12 um beyond the last Activ, as in today's cells. A point is "
            "marked wider when any of the three cells needs more sites than today's 11/14/14."),
        "search": (
            "The coarse grid scales the R inverter by 0.7, 1.0 and 1.3, the network by 0.6, 0.8 and 1.0 "
            "and the output stage by 1.0, 1.5 and 2.0, N and P together (27 points). The network stops at "
            "1.0 because it is at its single-finger maximum today. The fine look starts from the best "
            "coarse point and moves one role at a time (R inverter by 1.25 and 0.8, network by 1.15 and "
            "0.85, output stage by 1.2 and 0.85) and one P width at a time (by 1.2 and 0.8, the network P "
            "by 1.15 and 0.85, capped at 1.01 um). A combined point then takes every single step that "
            "raised the ss frequency without losing more than 0.5 percent at tt. The second round does the "
            "same from the best point of the first, and a last point scales the R inverter of the best "
            "point by 1.25 once more, because that role moved the frequency most. A third look repeats the "
            "single steps and the combined point from the best point that fits today's cells, keeping only "
            "points that still fit, and adds the widest R inverter that today's set and reset cells hold "
            "(0.96 um NMOS, 1.0 um PMOS) at that point's P over N. Points outside the generator's network "
            "limits and points already run are left out."),
        "choice": (
            "The chosen sizes have the highest ss frequency among the points whose tt frequency is at "
            f"least today's {today['tt'].mhz:.1f} MHz. They run {gain['tt']:+.1f} percent at tt and "
            f"{gain['ss']:+.1f} percent at ss against today's sizes. Below them are the point with the "
            "fewest ring sites (8 plain, 4 reset and 4 set stages) within 1 percent of the choice at ss, "
            "the best point by the same rule that fits today's cells, and the best whose tokens stay "
            f"evenly spaced (mode under {EVEN_MODE:g} at both corners)." + last_step(points, chosen)),
    }
    method = (f"ngspice {meta['ngspice']} ran every deck on one thread with KLU, with models mos_tt at "
              "25 C and 1.2 V and mos_ss at 125 C and 1.08 V, and a maximum time step of "
              f"{STEP * 1e12:g} ps. Each deck stops after 1.25 times a first guess of 51 periods, and a run that "
              "ends with too few edges is run again 1.6 times longer. CPU time is the user and system time "
              "of one ngspice run.")
    if rerun:
        method += f" Runs made longer: {study.listing(rerun)}."
    if stepped:
        method += (" The operating point under reset needed source stepping in "
                   f"{study.listing(stepped)}. The held pattern was checked on every stage in every run.")
    else:
        method += " The held pattern 1100 was checked on every stage in every run."

    def fill(text):
        return textwrap.fill(text, 95)

    text = f"""Ring stage sizing, generated by ring_sizing.py (runs of {meta['date']})

{fill(paragraphs['ring'])}

Check against the ring bench

{table(check)}

{fill(paragraphs['check'])}

Sizing method

{fill(paragraphs['roles'])}

{fill(paragraphs['sizes'])}

{fill(paragraphs['search'])}

{fill(paragraphs['sites'])}

{fill(method)}

Choice

{table(choice)}

{fill(paragraphs['choice'])}

{chr(10).join(fill(note) for note in notes)}

Every point

{table(rows)}

Runs

{len(cpu)} ngspice runs, {meta['workers']} at a time, took {sum(cpu):.0f} s of CPU, a mean of {sum(cpu) / len(cpu):.1f} s a run
(tt {meta['cpu_mean']['tt']:.1f} s, ss {meta['cpu_mean']['ss']:.1f} s).

You can regenerate this report, benches/studies/ring_sizing.json and doc/ring_sizing.png with

    make cells lef extract block
    signoff extract signoff/fickle_ring.toml fr_trng
    .venv/bin/python benches/studies/ring_sizing.py

which needs ngspice on PATH and PDK_ROOT pointing at a tree that holds ihp-sg13g2. With
--replot the report and the figure are written again from ring_sizing.json alone.
"""
    Path(path).write_text(text.replace("\n\n\n", "\n\n"))


# figure

def plot(path, points, meta, chosen, fitting):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from matplotlib.lines import Line2D

    colours = dict(zip(COARSE_NETWORK, ("tab:blue", "tab:orange", "tab:green")))
    styles = dict(zip(COARSE_INPUT, (":", "--", "-")))
    coarse = {sizes: entry for sizes, entry in points.items() if entry["stage"] == "coarse"}

    def widths(role, factor):
        return study.scaled(factor, factor, factor).pair(role)

    def mark(axis, corner, where):
        for sizes, marker in ((TODAY, "s"), (chosen, "*"), (fitting, "D")):
            axis.scatter([where(sizes)], [points[sizes][corner].mhz], marker=marker,
                         s=220 if marker == "*" else 130, facecolors="none", edgecolors="red",
                         linewidth=1.5, zorder=4)

    figure, grid = pyplot.subplots(2, 2, figsize=(11, 8.6))
    for axis, corner in zip(grid[0], CORNERS):
        # coarse grid, one line for each network and R inverter
        for network, colour in colours.items():
            for input_factor, style in styles.items():
                line = sorted((sizes.output_n, entry) for sizes, entry in coarse.items()
                              if sizes.network_n == study.on_grid(TODAY.network_n * network)
                              and sizes.input_n == study.on_grid(TODAY.input_n * input_factor))
                axis.plot([width for width, _ in line], [entry[corner].mhz for _, entry in line],
                          color=colour, linestyle=style, linewidth=1.2)
                for width, entry in line:
                    axis.scatter([width], [entry[corner].mhz], s=26, zorder=3, edgecolors=colour,
                                 facecolors="none" if wider(entry) else colour)

        # fine look, today and the choice
        fine = [(sizes.output_n, entry[corner].mhz) for sizes, entry in points.items() if entry["stage"] != "coarse"]
        axis.scatter(*zip(*fine), marker="x", s=30, color="black", zorder=3)
        mark(axis, corner, lambda sizes: sizes.output_n)
        axis.set_xlabel("output NMOS width of fr_strs_1 (um)")

    # R inverter at today's P over N, for the stages run with four R inverters or more
    groups = {}
    for sizes, entry in points.items():
        if abs(sizes.input_p / sizes.input_n - TODAY.input_p / TODAY.input_n) < 0.02:
            groups.setdefault((sizes.pair("network"), sizes.pair("output")), []).append((sizes.input_n, entry))
    groups = {key: sorted(line, key=lambda item: item[0]) for key, line in groups.items() if len(line) >= 4}
    palette = ("tab:purple", "tab:brown", "tab:cyan", "tab:olive", "tab:pink")
    for axis, corner in zip(grid[1], CORNERS):
        for index, ((network, output), line) in enumerate(sorted(groups.items())):
            colour = palette[index % len(palette)]
            axis.plot([width for width, _ in line], [entry[corner].mhz for _, entry in line], color=colour,
                      linewidth=1.2, label=f"network {network}, output {output}")
            for width, entry in line:
                axis.scatter([width], [entry[corner].mhz], s=26, zorder=3, edgecolors=colour,
                             facecolors="none" if wider(entry) else colour)
        mark(axis, corner, lambda sizes: sizes.input_n)
        axis.set_xlabel("R inverter NMOS width (um), PMOS 1.5 times")
        axis.legend(fontsize=7.5, loc="lower right")

    for axis, corner in zip(grid.flat, (*CORNERS, *CORNERS)):
        axis.set_ylabel("ring frequency (MHz)")
        axis.set_title(f"{corner}, {CORNERS[corner].vdd:g} V, {CORNERS[corner].temp:g} C")
        axis.grid(alpha=0.3)

    # legend by colour, line style and marker
    handles = [Line2D([], [], color=colour, label=f"network {widths('network', network)}")
               for network, colour in colours.items()]
    handles += [Line2D([], [], color="grey", linestyle=style, label=f"R inverter {widths('input', factor)}")
                for factor, style in styles.items()]
    handles += [Line2D([], [], color="grey", marker="o", linestyle="", label="fits today's cells"),
                Line2D([], [], color="grey", marker="o", markerfacecolor="none", linestyle="",
                       label="needs wider cells"),
                Line2D([], [], color="black", marker="x", linestyle="", label="fine look"),
                Line2D([], [], color="red", marker="s", markerfacecolor="none", linestyle="", label="today"),
                Line2D([], [], color="red", marker="*", markersize=11, markerfacecolor="none", linestyle="",
                       label="chosen"),
                Line2D([], [], color="red", marker="D", markerfacecolor="none", linestyle="",
                       label="best in today's cells")]
    figure.legend(handles=handles, loc="lower center", ncol=4, fontsize=8, frameon=False)
    figure.suptitle(f"Ring frequency against stage sizes (N/P in um), 16 extracted stages, 8 tokens, routed "
                    f"wire load, step {STEP * 1e12:g} ps, runs of {meta['date']}", fontsize=10)
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring stage sizing on extracted netlists")
    parser.add_argument("--workers", type=int, choices=range(1, 5), default=4)
    parser.add_argument("--run-dir", default="/tmp/ring_study/sizing")
    parser.add_argument("--reuse", action="store_true", help="reuse results of identical decks in --run-dir")
    parser.add_argument("--replot", action="store_true", help="write the report and figure from --data only")
    parser.add_argument("--data", default=str(study.HERE / "ring_sizing.json"))
    parser.add_argument("--report", default=str(study.HERE / "ring_sizing.txt"))
    parser.add_argument("--figure", default=str(study.ROOT / "doc" / "ring_sizing.png"))
    args = parser.parse_args(argv)

    try:
        if args.replot:
            points, meta = load(args.data)
            meta.setdefault("net_ff", [value * 1e15 for value in study.ring_net_capacitance()])
        else:
            runner = study.Runner(args.run_dir, args.workers, args.reuse)
            names, points = {}, {}

            # coarse grid, today's sizes among them
            for sizes, entry in run_points(runner, coarse_points(), "coarse grid", names).items():
                points[sizes] = {"stage": "coarse", **entry}
            floor = points[TODAY]["tt"].mhz
            best = choose({sizes: entry for sizes, entry in points.items()}, floor)
            say(f"ring_sizing: best coarse point {best.label()}")

            # single steps around the best point so far, then all helpful steps together
            for round_number in range(1, ROUNDS + 1):
                steps = fine_points(best, points)
                for sizes, entry in run_points(runner, steps, f"fine look {round_number}", names).items():
                    points[sizes] = {"stage": f"fine {round_number}", **entry}
                merged = combined_point(best, points, steps)
                if merged:
                    for sizes, entry in run_points(runner, [merged], f"combined step {round_number}",
                                                   names).items():
                        points[sizes] = {"stage": f"combined {round_number}", **entry}
                best = choose(points, floor)
                say(f"ring_sizing: best after round {round_number} {best.label()}")

            # the R inverter once more, the role that moved the most
            line = [study.scaled(1.25, 1, 1, best)]
            for sizes, entry in run_points(runner, [sizes for sizes in line if sizes not in points],
                                           "R inverter", names).items():
                points[sizes] = {"stage": "R inverter", **entry}

            # single steps within today's cells from the best point that fits them
            fitting = choose(points, floor, lambda sizes, entry: fits(sizes))
            steps = fine_points(fitting, points, fits)
            widest = widest_input(fitting)
            if widest not in points and widest not in steps and fits(widest):
                steps.append(widest)
            for sizes, entry in run_points(runner, steps, "fine look in today's cells", names).items():
                points[sizes] = {"stage": "in cells", **entry}
            merged = combined_point(fitting, points, steps, fits)
            if merged:
                for sizes, entry in run_points(runner, [merged], "combined step in today's cells", names).items():
                    points[sizes] = {"stage": "in cells, combined", **entry}

            # cell widths
            for sizes in points:
                points[sizes]["name"] = names[sizes]
                points[sizes]["sites"], points[sizes]["notes"] = study.ring_sites(sizes)
            cpu = {corner: [points[sizes][corner].cpu for sizes in points] for corner in CORNERS}
            dates = [points[sizes][corner].date for sizes in points for corner in CORNERS]
            meta = {"date": study.run_dates(dates), "ngspice": study.ngspice_version(), "step_ps": STEP * 1e12,
                    "workers": args.workers,
                    "loads_ff": [load * 1e15 for load in runner.loads],
                    "net_ff": [value * 1e15 for value in study.ring_net_capacitance()],
                    "cpu_mean": {corner: sum(values) / len(values) for corner, values in cpu.items()}}
            save(args.data, points, meta)

        floor = points[TODAY]["tt"].mhz
        chosen = choose(points, floor)
        fitting = choose(points, floor, lambda sizes, entry: not wider(entry))
        even = choose(points, floor, evenly_spaced)
        close = min((sizes for sizes, entry in points.items() if entry["tt"].mhz >= floor
                     and entry["ss"].mhz >= 0.99 * points[chosen]["ss"].mhz),
                    key=lambda sizes: (ring_site_count(points[sizes]), -points[sizes]["ss"].mhz))
        report(args.report, points, meta, chosen, close, fitting, even)
        plot(args.figure, points, meta, chosen, fitting)
    except StudyError as error:
        print(f"ring_sizing: FAIL: {error}", file=sys.stderr)
        return 1
    say(f"ring_sizing: chosen {chosen.label()}: tt {points[chosen]['tt'].mhz:.1f} MHz, "
        f"ss {points[chosen]['ss'].mhz:.1f} MHz")
    written = [args.report, args.figure] if args.replot else [args.report, args.data, args.figure]
    say(f"ring_sizing: wrote {study.listing(written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
