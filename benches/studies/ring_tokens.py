#!/usr/bin/env python3
# Token count of the 16-stage ring

import argparse
import json
import sys
import textwrap
from dataclasses import asdict
from pathlib import Path

import ring_sizing
import ring_study as study
from ring_study import CORNERS, STAGES, STEP, TODAY, Result, Ring, StudyError, say, table

# run lengths of equal stages from stage 0, the first run held at 1
RUNS = {
    4: (4, 4, 4, 4),
    6: (3, 3, 2, 3, 3, 2),
    8: (2,) * 8,
    10: (2, 2, 1, 2, 1, 2, 2, 1, 2, 1),
    12: (2, 1, 1, 2, 1, 1, 2, 1, 1, 2, 1, 1),
}
SYMBOLS = {"set": "S", "reset": "R", "plain": "."}
TODAY_LABEL = "today's"
SHORT = {TODAY_LABEL: "today", "chosen": "chosen"}


def ring_for(count, sizes):
    return Ring(kinds=study.kinds_for(study.runs_pattern(RUNS[count])), sizes=sizes)


def stage_list(kinds, kind):
    return ", ".join(str(index) for index, each in enumerate(kinds) if each == kind) or "none"


# report

def report(path, results, sizes_by_label, meta):
    counts = sorted(RUNS)

    # reset states
    states = [("tokens", "held Q, stage 0 first", "stages", "set (fr_strss_1)", "reset (fr_strsr_1)",
               "set and reset")]
    for count in counts:
        pattern = study.runs_pattern(RUNS[count])
        kinds = study.kinds_for(pattern)
        states.append((str(count), "".join(map(str, pattern)), "".join(SYMBOLS[kind] for kind in kinds),
                       stage_list(kinds, "set"), stage_list(kinds, "reset"),
                       str(sum(kind != "plain" for kind in kinds))))

    # frequencies
    rows = [("tokens", "sizes", "tt MHz", "tt mode", "ss MHz", "ss mode", "tt vs 8", "ss vs 8")]
    for label in sizes_by_label:
        for count in counts:
            entry = results[label, count]
            base = results[label, 8]
            rows.append((str(count), label, f"{entry['tt'].mhz:.1f}", f"{entry['tt'].mode:.2f}",
                         f"{entry['ss'].mhz:.1f}", f"{entry['ss'].mode:.2f}",
                         f"{(entry['tt'].mhz / base['tt'].mhz - 1) * 100:+.1f}%",
                         f"{(entry['ss'].mhz / base['ss'].mhz - 1) * 100:+.1f}%"))

    # which count to keep
    def lead(label, count, corner, other):
        return (results[label, count][corner].mhz / results[label, other][corner].mhz - 1) * 100

    def fastest(label, corner):
        return max(counts, key=lambda count: results[label, count][corner].mhz)

    controlled = {count: sum(kind != "plain" for kind in study.kinds_for(study.runs_pattern(RUNS[count])))
                  for count in counts}
    keep = fastest("chosen", "ss")
    runner_up = max((count for count in counts if count != keep), key=lambda count: results["chosen", count]["ss"].mhz)
    kept = results["chosen", keep]
    findings = [f"The block should keep {keep} tokens."]
    if all(fastest("chosen", corner) == keep for corner in CORNERS):
        findings.append(f"With the chosen sizes it is the fastest count at both corners, "
                        f"{lead('chosen', keep, 'tt', runner_up):.1f} percent ahead of {runner_up} tokens at tt "
                        f"and {lead('chosen', keep, 'ss', runner_up):.1f} percent at ss.")
    else:
        findings.append(f"With the chosen sizes it is the fastest count at ss, and at tt "
                        f"{fastest('chosen', 'tt')} tokens is faster.")
    if all(kept[corner].mode < 1.05 for corner in CORNERS):
        findings.append(f"Its tokens stay evenly spaced (mode {kept['tt'].mode:.2f} at tt and "
                        f"{kept['ss'].mode:.2f} at ss).")
    if controlled[keep] == min(controlled.values()):
        findings.append(f"It needs the fewest set and reset stages, {controlled[keep]}, against "
                        f"{' or '.join(str(value) for value in sorted(set(controlled.values()) - {controlled[keep]}))} "
                        "for the other counts.")
    for count in sorted({fastest(TODAY_LABEL, corner) for corner in CORNERS} - {keep}):
        findings.append(f"With today's sizes {count} tokens run faster than {keep} "
                        f"({lead(TODAY_LABEL, count, 'tt', keep):+.1f} percent at tt, "
                        f"{lead(TODAY_LABEL, count, 'ss', keep):+.1f} percent at ss), "
                        f"with a mode of {results[TODAY_LABEL, count]['tt'].mode:.2f} at tt. "
                        f"The lead is gone at the chosen sizes, at which {count} tokens run "
                        f"{lead('chosen', count, 'tt', keep):+.1f} percent at tt and "
                        f"{lead('chosen', count, 'ss', keep):+.1f} percent at ss against {keep}.")
    even = [f"{count} tokens with {label} sizes" for label in sizes_by_label for count in counts
            if all(results[label, count][corner].mode < 1.05 for corner in CORNERS)]

    cpu = [result.cpu for (label, count), entry in results.items() if count != 8 for result in entry.values()]
    sizes_lines = [f"  {label}: {sizes.label()} (fr_strs_1, N/P in um)" for label, sizes in sizes_by_label.items()]

    intro = (
        f"The study ring of ring_sizing.py is run with 4 to 12 tokens in {STAGES} stages. A token sits "
        "in stage i when Q(i) differs from Q(i+1), so the held pattern is a sequence of runs of equal "
        "stages, one run for each token. A plain fr_strs_1 stage settles under reset only when its F "
        "and R differ, which holds for the last stage of a run of two or more. Every other stage must be "
        "a set stage (fr_strss_1, held at 1) or a reset stage (fr_strsr_1, held at 0), so a count needs "
        "the sum over its runs of the run length less one, but at least one. The runs are spread as "
        "evenly as 16 stages allow. The 8-token ring is fr_trng's own, and its results are those of "
        "ring_sizing.json, from identical decks. Note that the other counts hold more set and reset "
        "stages than fr_trng, whose output stages are wider, so the comparison includes that change of "
        "cells.")
    method = (
        f"ngspice {meta['ngspice']} ran each deck on one thread with KLU, with the routed wire load of "
        f"fr_trng's ring nets, at tt (1.2 V, 25 C) and ss (1.08 V, 125 C) with a {STEP * 1e12:g} ps "
        "maximum step. Each ring is timed on its tap over 16 periods after 32, as in the ring bench, and "
        "the mode is the longest over the shortest of the 16 periods. The held pattern was checked on "
        "every stage in every run.")

    def fill(text):
        return textwrap.fill(text, 95)

    text = f"""Ring token count, generated by ring_tokens.py (runs of {meta['date']})

{fill(intro)}

States under reset (S set, R reset, . plain)

{table(states)}

Sizes

{chr(10).join(sizes_lines)}

{fill(method)}

Results

{table(rows)}

{fill(' '.join(findings))}

{fill('Evenly spaced tokens, mode under 1.05 at both corners: ' + (study.listing(even) if even else 'none') + '.')}

Runs

{len(cpu)} ngspice runs, {meta['workers']} at a time, took {sum(cpu):.0f} s of CPU, a mean of {sum(cpu) / max(len(cpu), 1):.1f} s a
run. The 8-token rows come from ring_sizing.json.

You can regenerate this report, benches/studies/ring_tokens.json and doc/ring_tokens.png, after
ring_sizing.py, with

    .venv/bin/python benches/studies/ring_tokens.py

which needs ngspice on PATH and PDK_ROOT pointing at a tree that holds ihp-sg13g2. With
--replot the report and the figure are written again from ring_tokens.json alone.
"""
    Path(path).write_text(text)


def plot(path, results, sizes_by_label, meta):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    counts = sorted(RUNS)
    figure, axes = pyplot.subplots(1, 2, figsize=(10, 4.4))
    for axis, corner in zip(axes, CORNERS):
        for (label, sizes), colour, offset in zip(sizes_by_label.items(), ("tab:blue", "tab:red"), (-13, 7)):
            values = [results[label, count][corner].mhz for count in counts]
            axis.plot(counts, values, marker="o", color=colour, label=f"{label} sizes")
            for count, value in zip(counts, values):
                axis.annotate(f"{results[label, count][corner].mode:.2f}", (count, value), fontsize=7.5,
                              textcoords="offset points", xytext=(9, offset), ha="left", color=colour)
        axis.margins(x=0.1, y=0.12)
        axis.set_xticks(counts)
        axis.set_xlabel(f"tokens in {STAGES} stages")
        axis.set_ylabel("ring frequency (MHz)")
        axis.set_title(f"{corner}, {CORNERS[corner].vdd:g} V, {CORNERS[corner].temp:g} C")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"Ring frequency against token count, extracted stages with routed wire load, labels give "
                    f"the mode, step {STEP * 1e12:g} ps, runs of {meta['date']}", fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Token count of the 16-stage ring")
    parser.add_argument("--workers", type=int, choices=range(1, 5), default=4)
    parser.add_argument("--run-dir", default="/tmp/ring_study/tokens")
    parser.add_argument("--reuse", action="store_true", help="reuse results of identical decks in --run-dir")
    parser.add_argument("--replot", action="store_true", help="write the report and figure from --data only")
    parser.add_argument("--sizing", default=str(study.HERE / "ring_sizing.json"))
    parser.add_argument("--data", default=str(study.HERE / "ring_tokens.json"))
    parser.add_argument("--report", default=str(study.HERE / "ring_tokens.txt"))
    parser.add_argument("--figure", default=str(study.ROOT / "doc" / "ring_tokens.png"))
    args = parser.parse_args(argv)

    try:
        # sizes and 8-token results from the sizing study
        points, _ = ring_sizing.load(args.sizing)
        chosen = ring_sizing.choose(points, points[TODAY]["tt"].mhz)
        sizes_by_label = {TODAY_LABEL: TODAY, "chosen": chosen}

        # check that every count settles under reset
        for count in RUNS:
            ring_for(count, TODAY).held()

        if args.replot:
            data = json.loads(Path(args.data).read_text())
            meta = data["meta"]
            results = {(row["sizes"], row["tokens"]): {corner: Result(**row[corner]) for corner in CORNERS}
                       for row in data["rows"]}
        else:
            runner = study.Runner(args.run_dir, args.workers, args.reuse)
            jobs = [(f"{SHORT[label]}_{count}", ring_for(count, sizes), corner)
                    for label, sizes in sizes_by_label.items() for count in RUNS if count != 8 for corner in CORNERS]
            say(f"ring_tokens: {len(jobs)} ngspice runs on {args.workers} workers in {args.run_dir}")
            measured = runner.measure_all(jobs)
            results = {}
            for label, sizes in sizes_by_label.items():
                for count in RUNS:
                    if count == 8:
                        results[label, count] = {corner: points[sizes][corner] for corner in CORNERS}
                    else:
                        results[label, count] = {corner: measured[f"{SHORT[label]}_{count}", corner] for corner in CORNERS}
            dates = [result.date for entry in results.values() for result in entry.values()]
            meta = {"date": study.run_dates(dates), "ngspice": study.ngspice_version(), "step_ps": STEP * 1e12,
                    "workers": args.workers}
            rows = [{"sizes": label, "tokens": count, **{corner: asdict(result) for corner, result in entry.items()}}
                    for (label, count), entry in results.items()]
            Path(args.data).write_text(json.dumps({"meta": meta, "rows": rows}, indent=1) + "\n")

        report(args.report, results, sizes_by_label, meta)
        plot(args.figure, results, sizes_by_label, meta)
    except StudyError as error:
        print(f"ring_tokens: FAIL: {error}", file=sys.stderr)
        return 1
    for (label, count), entry in sorted(results.items()):
        say(f"ring_tokens: {count} tokens, {label} sizes: tt {entry['tt'].mhz:.1f} MHz, ss {entry['ss'].mhz:.1f} MHz")
    written = [args.report, args.figure] if args.replot else [args.report, args.data, args.figure]
    say(f"ring_tokens: wrote {study.listing(written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
