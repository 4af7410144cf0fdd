#!/usr/bin/env python3
# Ring of stages that bring X out

import argparse
import json
import sys
import textwrap
from dataclasses import asdict
from pathlib import Path

import ring_sizing
import ring_study as study
from ring_study import CORNERS, STEP, TODAY, Result, Ring, StudyError, say, table

SMALL_LOAD = 1e-15
ARCHITECTURE_GAIN = 12.0


def cases(chosen):
    """Variant rings by name: sizes, X load (None for the ring net's wire) and the ring they face."""
    found = {
        "variant_wire": (TODAY, None, "today's"),
        "variant_1ff": (TODAY, SMALL_LOAD, "today's"),
    }
    if chosen != TODAY:
        found["variant_chosen_wire"] = (chosen, None, "chosen")
    return found


def wrong_start(held, kinds):
    """The held pattern with every plain stage before a set stage at the wrong value."""
    return tuple(1 - value if kinds[(index + 1) % len(kinds)] == "set" and kinds[index] == "plain" else value
                 for index, value in enumerate(held))


def report(path, results, base, labels, chosen, meta, resets):
    loads = meta["loads_ff"]
    rows = [("ring", "sizes", "X load", "tt MHz", "tt mode", "ss MHz", "ss mode", "tt gain", "ss gain")]
    for label, sizes in (("today's", TODAY), ("chosen", chosen)):
        if label == "today's" or sizes != TODAY:
            entry = base[label]
            rows.append(("fr_strs_1 stages", label, "none", f"{entry['tt'].mhz:.1f}", f"{entry['tt'].mode:.2f}",
                         f"{entry['ss'].mhz:.1f}", f"{entry['ss'].mode:.2f}", "", ""))
    gains = {}
    for name, (sizes, x_load, against) in labels.items():
        entry = results[name]
        gains[name] = {corner: (entry[corner].mhz / base[against][corner].mhz - 1) * 100 for corner in CORNERS}
        load = "ring net wire" if x_load is None else f"{x_load * 1e15:g} fF"
        rows.append(("variant", against, load, f"{entry['tt'].mhz:.1f}", f"{entry['tt'].mode:.2f}",
                     f"{entry['ss'].mhz:.1f}", f"{entry['ss'].mode:.2f}",
                     f"{gains[name]['tt']:+.1f}%", f"{gains[name]['ss']:+.1f}%"))

    ahead = {name: all(gain > 0 for gain in gains[name].values()) for name in gains}

    def state(name):
        return "ahead of" if ahead[name] else "behind" if all(gain < 0 for gain in gains[name].values()) else "level with"

    verdict = (
        f"With the routed wire load on X and today's sizes the variant ring is {state('variant_wire')} the "
        f"fr_strs_1 ring at both corners ({gains['variant_wire']['tt']:+.1f} percent at tt, "
        f"{gains['variant_wire']['ss']:+.1f} percent at ss). With only 1 fF on X it runs "
        f"{gains['variant_1ff']['tt']:+.1f} percent at tt and {gains['variant_1ff']['ss']:+.1f} percent at ss, "
        f"against the {ARCHITECTURE_GAIN:g} percent at tt that the architecture quotes for fr_c2_1 netlists "
        "with X brought out and 1 fF on it.")
    if "variant_chosen_wire" in gains:
        verdict += (
            " At the chosen sizes, whose wide R inverter the variant drops, the variant with wire load is "
            f"{state('variant_chosen_wire')} the fr_strs_1 ring of the same sizes "
            f"({gains['variant_chosen_wire']['tt']:+.1f} percent at tt, "
            f"{gains['variant_chosen_wire']['ss']:+.1f} percent at ss). Note that the variant's own sizes "
            "were not swept, so its network and output stage are those that suit the fr_strs_1 stage.")

    intro = (
        "The variant stage brings its inner node X out as a second output, X = not Q, and the stage "
        "before it takes that X as its inverted R input in place of its own R inverter. Stage i then has "
        "F = Q(i-1) and RB = X(i+1), and its X goes only to stage i-1 while its Q goes to stage i+1 and "
        "its own feedback gate. The three variant cells are made from the extracted fr_strs_1, "
        "fr_strsr_1 and fr_strss_1 netlists: the two devices gated by R and the extracted capacitance "
        "of the R pin are removed, the net rb becomes the input pin RB and the net X a pin. Every "
        "other device and capacitance stays as extracted, and the set and reset devices act as in the "
        "library's cells, so the ring holds 1100 under reset as fr_trng does. The sizes are those of "
        "ring_sizing.py, without its R inverter.")
    loading = (
        "Every Q net carries the routed wire capacitance of its ring net from fr_trng's SPEF "
        f"({min(loads):.2f} to {max(loads):.2f} fF), as in the other studies. With the wire load, X of "
        "stage i carries the same capacitance as ring net i, because an X net and a Q net between "
        "neighbouring stages would be routed alike. The comparison puts 1 fF on every X instead. "
        "X is driven by the series network, not by the output inverter, so its load adds directly to "
        "the delay of the stage.")
    ring = Ring(variant=True)
    start = "".join(map(str, wrong_start(ring.held(), ring.kinds)))
    flipped = study.listing(str(index) for index, (one, other) in enumerate(zip(start, map(str, ring.held())))
                            if one != other)
    reset = (
        "A variant set stage forces Q through its NAND output stage but leaves X to the network, and "
        "the plain stage before it takes that X as its RB. The plain stage and the set stage then form "
        "a loop under reset, and the operating point that ngspice finds for it can rest at an unstable "
        "balance with Q of the plain stage near vdd/2. Every variant deck therefore holds the Q nets at "
        "the held pattern for the operating point only, and the check at 0.9 ns shows that the pattern "
        "then holds by itself. A run of the reset alone, started with Q of stages "
        f"{flipped} at the wrong value ({start}), held "
        + " and ".join(f"{''.join(map(str, held))} at {corner}" for corner, (held, _) in resets.items())
        + " by 0.9 ns, so a reset from the wrong state settles as in fr_trng.")

    method = (
        f"ngspice {meta['ngspice']} ran each deck on one thread with KLU, at tt (1.2 V, 25 C) and ss "
        f"(1.08 V, 125 C) with a {STEP * 1e12:g} ps maximum step. The ring is timed on stage 0's tap "
        "through sg13g2_inv_1 and sg13g2_buf_1 into 5 fF over 16 periods after 32, as in the ring bench, "
        "and the mode is the longest over the shortest of the 16 periods. The held pattern was checked "
        "on every stage in every run. The fr_strs_1 rows come from ring_sizing.json. Gains are against "
        "the fr_strs_1 ring of the same sizes.")

    def fill(text):
        return textwrap.fill(text, 95)

    cpu = [result.cpu for entry in results.values() for result in entry.values()]
    cpu += [seconds for _, seconds in resets.values()]
    text = f"""Variant ring stage with X brought out, generated by ring_variant.py (runs of {meta['date']})

{fill(intro)}

{fill(loading)}

{fill(method)}

Reset

{fill(reset)}

Results

{table(rows)}

{fill(verdict)}

Runs

{len(cpu)} ngspice runs, {meta['workers']} at a time, took {sum(cpu):.0f} s of CPU, a mean of {sum(cpu) / len(cpu):.1f} s a run.

You can regenerate this report and benches/studies/ring_variant.json, after ring_sizing.py, with

    .venv/bin/python benches/studies/ring_variant.py

which needs ngspice on PATH and PDK_ROOT pointing at a tree that holds ihp-sg13g2. With
--replot the report is written again from ring_variant.json alone.
"""
    Path(path).write_text(text)
    return ahead["variant_wire"], ahead.get("variant_chosen_wire")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring of variant stages with X brought out")
    parser.add_argument("--workers", type=int, choices=range(1, 5), default=4)
    parser.add_argument("--run-dir", default="/tmp/ring_study/variant")
    parser.add_argument("--reuse", action="store_true", help="reuse results of identical decks in --run-dir")
    parser.add_argument("--replot", action="store_true", help="write the report from --data only")
    parser.add_argument("--sizing", default=str(study.HERE / "ring_sizing.json"))
    parser.add_argument("--data", default=str(study.HERE / "ring_variant.json"))
    parser.add_argument("--report", default=str(study.HERE / "ring_variant.txt"))
    args = parser.parse_args(argv)

    try:
        # fr_strs_1 rings from the sizing study
        points, _ = ring_sizing.load(args.sizing)
        chosen = ring_sizing.choose(points, points[TODAY]["tt"].mhz)
        base = {"today's": {corner: points[TODAY][corner] for corner in CORNERS},
                "chosen": {corner: points[chosen][corner] for corner in CORNERS}}
        labels = cases(chosen)

        if args.replot:
            data = json.loads(Path(args.data).read_text())
            meta = data["meta"]
            results = {name: {corner: Result(**row[corner]) for corner in CORNERS}
                       for name, row in data["rows"].items()}
            resets = {corner: (tuple(held), seconds) for corner, (held, seconds) in data["resets"].items()}
        else:
            runner = study.Runner(args.run_dir, args.workers, args.reuse)
            jobs = [(name, Ring(sizes=sizes, variant=True, x_load=x_load), corner)
                    for name, (sizes, x_load, _) in labels.items() for corner in CORNERS]
            say(f"ring_variant: {len(jobs)} ngspice runs on {args.workers} workers in {args.run_dir}")
            measured = runner.measure_all(jobs)
            results = {name: {corner: measured[name, corner] for corner in CORNERS} for name in labels}

            # reset from the wrong state
            ring = Ring(variant=True)
            start = wrong_start(ring.held(), ring.kinds)
            resets = {corner: runner.held_state(Ring(variant=True, start=start), corner, "variant_reset")
                      for corner in CORNERS}
            for corner, (held, _) in resets.items():
                if held != ring.held():
                    raise StudyError(f"variant ring reset from {''.join(map(str, start))} holds "
                                     f"{''.join(map(str, held))} at {corner}")
            dates = [result.date for entry in results.values() for result in entry.values()] + [study.today()]
            meta = {"date": study.run_dates(dates), "ngspice": study.ngspice_version(), "step_ps": STEP * 1e12,
                    "workers": args.workers,
                    "loads_ff": [load * 1e15 for load in runner.loads]}
            rows = {name: {corner: asdict(result) for corner, result in entry.items()}
                    for name, entry in results.items()}
            Path(args.data).write_text(json.dumps({"meta": meta, "rows": rows, "resets": resets}, indent=1) + "\n")

        ahead_today, ahead_chosen = report(args.report, results, base, labels, chosen, meta, resets)
    except StudyError as error:
        print(f"ring_variant: FAIL: {error}", file=sys.stderr)
        return 1
    say(f"ring_variant: with wire load, {'ahead' if ahead_today else 'not ahead'} at both corners at today's sizes, "
        f"{'ahead' if ahead_chosen else 'not ahead'} at the chosen sizes")
    say(f"ring_variant: wrote {args.report}" + ("" if args.replot else f" and {args.data}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
